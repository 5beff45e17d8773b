* bench-only stand-in, not part of the IP
.subckt vp_div4 vcc vss vbn ckp ckn outp outn
bclock clock vss v = 0.6 + 0.6*tanh(40*v(ckp, ckn))
abridge_in [clock] [dclock] standin_adc
adivide dclock dout standin_divide
abridge_out [dout] [level] standin_dac
boutp outp vss v = v(vcc) - 0.25*(1 - v(level)/1.2)
boutn outn vss v = v(vcc) - 0.25*v(level)/1.2
.model standin_adc adc_bridge(in_low=0.55 in_high=0.65)
.model standin_divide d_fdiv(div_factor=4 high_cycles=2 rise_delay=20p fall_delay=20p)
.model standin_dac dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.ends vp_div4
