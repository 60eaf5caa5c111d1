pll_obuf at 600 MHz: power-down, ring start-up, duty cycle, edges, delay, power and the out_en gate

.param freq=600e6
.param cm={vdd-0.3}
.param amp=0.2
.param t_up=3e-9
.param t_grow=8e-9
.param tau_grow=0.6e-9
.param t_lock=15e-9
.param t_off=25.1e-9
.param t_on=31.35e-9
.param t_stop=45e-9
.csparam t_up_c={t_up}
.csparam t_lock_c={t_lock}

* supplies, the buffer on its own source for its power
vdd vdd 0 {vdd}
vbuf vdd_buf 0 {vdd}
vss vss 0 0

* Ring outputs, through about 2 kohm like the ring stage. The ring is stopped until t_up, with both outputs
* pulled up to VDD by its loads. It then drops to its working level and its swing grows from about 50 uV
* (0.6 ns time constant), as a real ring leaves its balanced state, to 0.4 V a side from VDD - 0.1 V down.
bp sp_src 0 v=vdd + (cm-vdd)*u(time-t_up)*(1-exp(-(time-t_up)/0.3e-9)) + amp*u(time-t_up)/(1+exp(-(time-t_grow)/tau_grow))*sin(2*pi*freq*time)
bn sn_src 0 v=vdd + (cm-vdd)*u(time-t_up)*(1-exp(-(time-t_up)/0.3e-9)) - amp*u(time-t_up)/(1+exp(-(time-t_grow)/tau_grow))*sin(2*pi*freq*time)
vinp sp_src sp 0
vinn sn_src sn 0
xrp sp inp vss rppd w=0.5e-6 l=4e-6
xrn sn inn vss rppd w=0.5e-6 l=4e-6

* en from the controller, low until t_up
ven en_src 0 pwl(0 {vdd} {t_up} {vdd} {t_up+100p} 0)
xien en en_src vdd vss sg13g2_inv_1

* out_en from the controller: low until LOCKED at t_lock, then closed again between t_off and t_on
voe oe_src 0 pwl(0 {vdd} {t_lock} {vdd} {t_lock+100p} 0 {t_off} 0 {t_off+100p} {vdd} {t_on} {vdd} {t_on+100p} 0)
xioe out_en oe_src vdd vss sg13g2_inv_1

xdut inp inn out_en en clk_out clk_loc vdd_buf vss pll_obuf

* loads: 1 pF of fabric, the prescaler's and the monitor's clock inputs
xcl clk_out vss cap_cmim w=25.8e-6 l=25.8e-6
xpre pre_in clk_loc vdd vss sg13g2_inv_4
xmon mon_in clk_loc vdd vss sg13g2_inv_1

* Both synchroniser flops start set, as they may come out of power-up, so the run shows en clearing them.
.ic v(xdut.xff1.s)=0 v(xdut.xff1.m)={vdd} v(xdut.xff2.s)=0 v(xdut.xff2.m)={vdd}

.option method=trap
.tran 2p {t_stop}

.control
set num_threads=1
run
meas tran vsup avg v(vdd_buf) from=1n to=2n
let vmid = vsup/2
let vlo = 0.1*vsup
let vhi = 0.9*vsup

* powered down, ring stopped
meas tran ipd avg i(vbuf) from=2n to=2.9n
let pd_supply_ua = -1e6*ipd
let gate_clear = -1
meas tran gate_clear when v(xdut.gate)=vmid fall=1
let gate_clear_ps = 1e12*gate_clear

* Logic nodes must sit at a rail. The worst distance is printed with its node, and a node that cannot be
* read sets it to 1e6 mV.
let pd_logic_mv = 0
set pd_logic_node = none
foreach node xdut.en_n xdut.rtop xdut.nbias xdut.o1 xdut.o2 xdut.i1 xdut.i2 xdut.ck xdut.ckn xdut.sync1 xdut.gate xdut.gn xdut.d1 xdut.d2 clk_loc clk_out xdut.xff1.ckb xdut.xff1.ckd xdut.xff1.m xdut.xff1.mb xdut.xff1.mf xdut.xff1.s xdut.xff1.sf xdut.xff2.ckb xdut.xff2.ckd xdut.xff2.m xdut.xff2.mb xdut.xff2.mf xdut.xff2.s xdut.xff2.sf
  let level = -1
  meas tran level find v($node) at=2.9n
  let rail_mv = 1000*abs(level)
  if vsup - level < level
    let rail_mv = 1000*abs(vsup - level)
  end
  if level < -0.5
    let rail_mv = 1e6
  end
  if rail_mv > pd_logic_mv
    let pd_logic_mv = rail_mv
    set pd_logic_node = $node
  end
end

* the analog nodes, held by their diode loads at leakage current
foreach node tail dl dr nl nr
  let level = -1
  meas tran level find v(xdut.$node) at=2.9n
  echo "pd_v_$node = $&level"
end

* start-up with the gate closed, from the end of the clear to LOCKED
meas tran closed_out_max max v(clk_out) from=1n to=$&t_lock_c
meas tran closed_gate_max max v(xdut.gate) from=1n to=$&t_lock_c
let closed_clk_out_mv = 1000*closed_out_max
let closed_gate_mv = 1000*closed_gate_max
let loc_first = -1
meas tran loc_first when v(clk_loc)=vmid rise=1 from=$&t_up_c
let loc_start_ns = 1e9*(loc_first - t_up_c)

* steady cycles with the gate open
meas tran in_x when v(inp)=v(inn) rise=1 from=21n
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

let period_ns = 1e9*(out_r2 - out_r1)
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

* Every pulse on clk_out from LOCKED to the end, across the second disable and enable. The measures are
* cleared before each try because a failed one keeps its old value.
let min_high = 1
let min_low = 1
let pulses = 0
let last_rise = 0
let k = 1
while k <= 40
  let tr = 0
  let tf = 0
  let tn = 0
  meas tran tr when v(clk_out)=vmid rise=$&k from=$&t_lock_c
  if tr <= last_rise
    break
  end
  let last_rise = tr
  meas tran tf when v(clk_out)=vmid fall=1 from=$&tr
  if tf <= tr
    break
  end
  let pulses = pulses + 1
  if tf - tr < min_high
    let min_high = tf - tr
  end
  meas tran tn when v(clk_out)=vmid rise=1 from=$&tf
  if tn > tf
    if tn - tf < min_low
      let min_low = tn - tf
    end
  end
  let k = k + 1
end
let min_high_ns = 1e9*min_high
let min_low_ns = 1e9*min_low
let min_pulse_ns = min_high_ns
if min_low_ns < min_pulse_ns
  let min_pulse_ns = min_low_ns
end

echo "pd_supply_ua = $&pd_supply_ua"
echo "pd_logic_mv = $&pd_logic_mv"
echo "pd_logic_node: $pd_logic_node"
echo "gate_clear_ps = $&gate_clear_ps"
echo "closed_clk_out_mv = $&closed_clk_out_mv"
echo "closed_gate_mv = $&closed_gate_mv"
echo "loc_start_ns = $&loc_start_ns"
echo "period_ns = $&period_ns"
echo "duty_pct = $&duty_pct"
echo "loc_duty_pct = $&loc_duty_pct"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "delay_ps = $&delay_ps"
echo "loc_delay_ps = $&loc_delay_ps"
echo "power_mw = $&power_mw"
echo "cin_ff = $&cin_ff"
echo "pulses = $&pulses"
echo "min_high_ns = $&min_high_ns"
echo "min_low_ns = $&min_low_ns"
echo "min_pulse_ns = $&min_pulse_ns"
.endc

.end
