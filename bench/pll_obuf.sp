pll_obuf at 600 MHz: duty cycle, edges, delay, power and the out_en gate

.param freq=600e6
.param cm={vdd-0.3}
.param amp=0.2
.param t_off=10.1e-9
.param t_on=16.35e-9
.param t_stop=30e-9

* supplies, the buffer on its own source for its power
vdd vdd 0 {vdd}
vbuf vdd_buf 0 {vdd}
vss vss 0 0

* ring outputs, 0.4 V a side from VDD - 0.1 V down, through about 2 kohm like the ring stage
vinp sp 0 sin({cm} {amp} {freq} 0 0 0)
vinn sn 0 sin({cm} {amp} {freq} 0 0 180)
xrp sp inp vss rppd w=0.5e-6 l=4e-6
xrn sn inn vss rppd w=0.5e-6 l=4e-6

* out_en from the controller, low between t_off and t_on
ven en_src 0 pulse(0 {vdd} {t_off} 100p 100p {t_on-t_off} 1)
xen out_en en_src vdd vss sg13g2_inv_1

xdut inp inn out_en clk_out clk_loc vdd_buf vss pll_obuf

* loads: 1 pF of fabric, the prescaler's and the monitor's clock inputs
xcl clk_out vss cap_cmim w=25.8e-6 l=25.8e-6
xpre pre_in clk_loc vdd vss sg13g2_inv_4
xmon mon_in clk_loc vdd vss sg13g2_inv_1

.option method=trap
.tran 2p {t_stop}

.control
set num_threads=1
run
meas tran vsup avg v(vdd_buf) from=1n to=2n
let vmid = vsup/2
let vlo = 0.1*vsup
let vhi = 0.9*vsup

* steady cycles with the gate open, from 4 ns
meas tran in_x when v(inp)=v(inn) rise=4
meas tran out_r1 when v(clk_out)=vmid rise=1 from=in_x
meas tran out_f1 when v(clk_out)=vmid fall=1 from=out_r1
meas tran out_r2 when v(clk_out)=vmid rise=1 from=out_f1
meas tran out_r4 when v(clk_out)=vmid rise=3 from=out_f1
meas tran in_xf when v(inp)=v(inn) fall=1 from=in_x
meas tran loc_r1 when v(clk_loc)=vmid rise=1 from=in_xf
meas tran loc_f1 when v(clk_loc)=vmid fall=1 from=loc_r1
meas tran loc_r2 when v(clk_loc)=vmid rise=1 from=loc_f1
meas tran t10r when v(clk_out)=vlo rise=1 from=out_f1
meas tran t90r when v(clk_out)=vhi rise=1 from=out_f1
meas tran t90f when v(clk_out)=vhi fall=1 from=out_r2
meas tran t10f when v(clk_out)=vlo fall=1 from=out_r2
meas tran ibuf avg i(vbuf) from=out_r2 to=out_r4
meas tran ip_rms rms i(vinp) from=out_r2 to=out_r4
meas tran vp_avg avg v(inp) from=out_r2 to=out_r4

let duty_pct = 100*(out_f1 - out_r1)/(out_r2 - out_r1)
let loc_duty_pct = 100*(loc_f1 - loc_r1)/(loc_r2 - loc_r1)
let rise_ps = 1e12*(t90r - t10r)
let fall_ps = 1e12*(t10f - t90f)
let delay_ps = 1e12*(out_r1 - in_x)
let loc_delay_ps = 1e12*(loc_r1 - in_xf)
let power_mw = -1e3*ibuf*vsup

* input load from the drive current, ignoring the small in-phase part
meas tran vp_rms rms v(inp) from=out_r2 to=out_r4
let vac_rms = sqrt(vp_rms^2 - vp_avg^2)
let cin_ff = 1e15*ip_rms*(out_r2 - out_r1)/(2*pi*vac_rms)

* every pulse on clk_out across the disable and the enable
meas tran t_first when v(clk_out)=vmid fall=1 from=3n
let min_pulse = 1
let k = 1
while k <= 10
  meas tran tr when v(clk_out)=vmid rise=$&k from=$&t_first
  meas tran tf when v(clk_out)=vmid fall=1 from=$&tr
  meas tran tn when v(clk_out)=vmid rise=1 from=$&tf
  if tf - tr < min_pulse
    let min_pulse = tf - tr
  end
  if tn - tf < min_pulse
    let min_pulse = tn - tf
  end
  let k = k + 1
end
let min_pulse_ns = 1e9*min_pulse

echo "duty_pct = $&duty_pct"
echo "loc_duty_pct = $&loc_duty_pct"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "delay_ps = $&delay_ps"
echo "loc_delay_ps = $&loc_delay_ps"
echo "power_mw = $&power_mw"
echo "cin_ff = $&cin_ff"
echo "min_pulse_ns = $&min_pulse_ns"
.endc

.end
