* bench-only stand-in, not part of the IP
.subckt vp_pfd vdd vss ref fb hold freeze up upb dn dnb wide refout
abridge_in [ref fb hold freeze] [dref dfb dhold dfreeze] standin_adc
ahigh one standin_high
alow zero standin_low
aup one dref zero reset dup dupb standin_dff
adn one dfb zero reset ddn ddnb standin_dff
aboth [dup ddn] both standin_and
aclear [both dhold dfreeze] reset standin_or
* The stand-in has no pulse-width detector, so wide stays low
abridge_out [dup dupb ddn ddnb dref zero] [up upb dn dnb refout wide] standin_dac
.model standin_adc adc_bridge(in_low=0.55 in_high=0.65)
.model standin_high d_pullup
.model standin_low d_pulldown
.model standin_dff d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=10p fall_delay=10p)
.model standin_and d_and(rise_delay=130p fall_delay=130p)
.model standin_or d_or(rise_delay=10p fall_delay=10p)
.model standin_dac dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.ends vp_pfd
