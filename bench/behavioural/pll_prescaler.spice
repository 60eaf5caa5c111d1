* Prescaler stand-in: divides by 2 and ignores mc
.subckt pll_prescaler clk mc out vdd vss
ain [clk] [dclk] sb_in
adiv dclk dout sb_half
aout [dout] [out] sb_out
.model sb_in adc_bridge(in_low=0.55 in_high=0.65 rise_delay=1p fall_delay=1p)
.model sb_half d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay=20p fall_delay=20p)
.model sb_out dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.ends pll_prescaler
