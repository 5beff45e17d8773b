* bench-only stand-in, not part of the IP; divides by 8 whatever div1 div0 say
.subckt vp_tspc vdd vss clk div0 div1 fb
abridge_in [clk] [dclock] standin_adc
adivide dclock dout standin_divide
abridge_out [dout] [fb] standin_dac
.model standin_adc adc_bridge(in_low=0.55 in_high=0.65)
.model standin_divide d_fdiv(div_factor=8 high_cycles=4 rise_delay=50p fall_delay=50p)
.model standin_dac dac_bridge(out_low=0 out_high=1.2 t_rise=50p t_fall=50p)
.ends vp_tspc
