* Stand-in primitives
.model standin_adc adc_bridge(in_low=-0.02 in_high=0.02 rise_delay=1p fall_delay=1p)
.model standin_adc_cmos adc_bridge(in_low=0.4 in_high=0.8 rise_delay=1p fall_delay=1p)
.model standin_dac dac_bridge(out_low=-1 out_high=1 out_undef=0 t_rise=20p t_fall=20p)
.model standin_dff d_dff(clk_delay=5p set_delay=5p reset_delay=5p rise_delay=5p fall_delay=5p ic=0)
.model standin_tff d_tff(clk_delay=5p set_delay=5p reset_delay=5p rise_delay=5p fall_delay=5p ic=0)
.model standin_inv d_inverter(rise_delay=1p fall_delay=1p)
.model standin_or d_or(rise_delay=1p fall_delay=1p)
.model standin_zero d_pulldown(load=1p)
.model standin_one d_pullup(load=1p)
