* Buffer stand-in: hard limiter, clk_out gated by out_en with no retiming, both outputs low while en is low
.subckt pll_obuf inp inn out_en en clk_out clk_loc vdd vss
bloc clk_loc vss v=v(vdd)*(1+tanh(30*(v(inp)-v(inn))))/2*(1+tanh(20*(v(en)-0.6)))/2
bout clk_out vss v=v(vdd)*(1+tanh(30*(v(inp)-v(inn))))/2*(1+tanh(20*(v(out_en)-0.6)))/2*(1+tanh(20*(v(en)-0.6)))/2
.ends pll_obuf
