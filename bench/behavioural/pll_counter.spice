* Counter stand-in: divides by the deck's parameter stand_in_half (N/2, even N only), mc held low
.subckt pll_counter clk ratio4 ratio3 ratio2 ratio1 ratio0 rst mc fb vdd vss
ain [clk] [dclk] sb_in
adiv dclk dfb sb_count
aout [dfb] [fb] sb_out
bmc mc vss v=0
.model sb_in adc_bridge(in_low=0.55 in_high=0.65 rise_delay=1p fall_delay=1p)
.model sb_count d_fdiv(div_factor={stand_in_half} high_cycles=1 i_count=0 rise_delay=20p fall_delay=20p)
.model sb_out dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.ends pll_counter
