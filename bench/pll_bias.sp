* pll_bias testbench: Icp and I_R from a running ring at N = 12 (bands 1 and 0) and N = 24 (band 3), and the I_R filter bypass

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vss vss 0 0

* ring, with vctrl through a kit resistor of about 1 kOhm
vvc vcs 0 dc {vctrl_set} ac 1 pwl(0 {vctrl_set} {step_time} {vctrl_set} {step_time+1n} {vctrl_after})
Xrv vcs vctrl vss rppd w=1u l=3.5u
Xvco vctrl band1 band0 vco_en outp outn vbn vdd vss pll_vco
Xlp vss outp vss vss sg13_lv_nmos w=1.5u l=0.26u
Xln vss outn vss vss sg13_lv_nmos w=1.5u l=0.26u

* control bits, each from a kit inverter; the sources hold the complement
.param vctrl_set=0.52 en_n=0 band1_n=0 band0_n=0 ratio4_n=0 ratio3_n=0 ratio2_n=0 ratio1_n=0 ratio0_n=0
.param fast_n={vdd} step_time=1 release_time=1 vctrl_after=0.52 band1_n_after=0 band0_n_after=0
vvco_en vco_en_n 0 0
vben ben_n 0 {en_n}
vb1 band1_n 0 pwl(0 {band1_n} {step_time} {band1_n} {step_time+50p} {band1_n_after})
vb0 band0_n 0 pwl(0 {band0_n} {step_time} {band0_n} {step_time+50p} {band0_n_after})
vr4 ratio4_n 0 {ratio4_n}
vr3 ratio3_n 0 {ratio3_n}
vr2 ratio2_n 0 {ratio2_n}
vr1 ratio1_n 0 {ratio1_n}
vr0 ratio0_n 0 {ratio0_n}
vfast ir_fast_n 0 pwl(0 {fast_n} {release_time} {fast_n} {release_time+50p} {vdd})
Xiv vco_en vco_en_n vdd vss sg13g2_inv_1
Xie en ben_n vdd vss sg13g2_inv_1
Xib1 band1 band1_n vdd vss sg13g2_inv_1
Xib0 band0 band0_n vdd vss sg13g2_inv_1
Xir4 ratio4 ratio4_n vdd vss sg13g2_inv_1
Xir3 ratio3 ratio3_n vdd vss sg13g2_inv_1
Xir2 ratio2 ratio2_n vdd vss sg13g2_inv_1
Xir1 ratio1 ratio1_n vdd vss sg13g2_inv_1
Xir0 ratio0 ratio0_n vdd vss sg13g2_inv_1
Xifast ir_fast ir_fast_n vdd vss sg13g2_inv_1

* bias cell on its own supply
Xdut vbn ratio4 ratio3 ratio2 ratio1 ratio0 band1 band0 ir_fast icp ir en vddb vss pll_bias

* icp into the pump itself, idle with up and dn low, and vc held at the middle of the control window
* through about 200 ohm, which moves vc by 3 mV at 15 uA
vmicp icp icp_load 0
Xcp up upb dn dnb vc vx icp_load cp_en vdd vss pll_cp
vhold vc_hold 0 {(0.30 + vdd - 0.35) / 2}
Xrc vc_hold vc_meter vss rppd w=2u l=1.4u
vmvc vc_meter vc 0
vup up_n 0 {vdd}
vupb upb_n 0 0
vdn dn_n 0 {vdd}
vdnb dnb_n 0 0
Xiup up up_n vdd vss sg13g2_inv_1
Xidn dn dn_n vdd vss sg13g2_inv_1
Xiupb upb upb_n vdd vss sg13g2_inv_1
Xidnb dnb dnb_n vdd vss sg13g2_inv_1
Xicpen cp_en ben_n vdd vss sg13g2_inv_1

* ir into a copy of the filter's MR and its wire strip, which also takes CP2's idle output
* The whole pll_lf is not used here, because with its preset ladder on vc the operating point
* of ring and filter together did not converge at ss, -40 C.
vmir ir ir_load 0
Xrw ir_load vx vss rppd w=2u l=1u
Xmr vx vx vss vss sg13_lv_nmos w=5u l=1u ng=2

.ic v(outp)=0.6 v(outn)=0.9
.option method=trap

* A 1 TOhm shunt on every node lets the operating point of ring and bias converge at ss, -40 C.
* It adds about 1 pA a node, well under the power-down figure.
.option rshunt=1e12

.control
set num_threads=1
let vsup = @vdd[dc]
let fref = 25e6

* Vectors made here stay in the constant plot, so they outlive each analysis.
let vctrl_band0 = 0
let vctrl_n12_band1 = 0
let vctrl_from = 0
let vctrl_n24 = 0
let ir_pole_hz = 0
let ir_bypassed = 0
let icp_largest = 0
let cases_found = 0
let pump_case = -1
let pump_vctrl = 0
let pump_icp_ua = 0
let pump_vtop = 0
let t_step = 20e-9
let t_release = 420e-9
let t_stop = 450e-9

* one pass per case: ratio and band bits, then a bounded secant search on vctrl
* Cases 3 and 4 (N = 24 in bands 2 and 1) only look for the largest Icp that the loop can use.
let cases = 5
let case = 0
while case < cases
  if case = 0
    let nratio = 12
    alterparam band1_n = $&vsup
    alterparam band0_n = 0
    alterparam ratio4_n = $&vsup
    alterparam ratio3_n = 0
    alterparam ratio2_n = 0
    alterparam ratio1_n = $&vsup
    alterparam ratio0_n = $&vsup
  end
  if case = 1
    let nratio = 12
    alterparam band1_n = $&vsup
    alterparam band0_n = $&vsup
  end
  if case = 2
    let nratio = 24
    alterparam band1_n = 0
    alterparam band0_n = 0
    alterparam ratio4_n = 0
    alterparam ratio3_n = 0
    alterparam ratio2_n = $&vsup
    alterparam ratio1_n = $&vsup
    alterparam ratio0_n = $&vsup
  end
  if case = 3
    alterparam band0_n = $&vsup
  end
  if case = 4
    alterparam band1_n = $&vsup
    alterparam band0_n = 0
  end
  let target = nratio * fref

  let vnext = 0.5
  if case = 1
    let vnext = vctrl_n12_band1 - 0.05
  end
  let vlast = 0
  let flast = 0
  let have_last = 0
  let have_fast = 0
  let have_slow = 0
  let v_fast = 0
  let v_slow = 0
  let step = 0
  let done = 0
  while step < 12
    let vsim = vnext
    alterparam vctrl_set = $&vnext
    reset
    tran 20p 50n

    * frequency from the rising crossings of outp - outn after 15 ns
    * Counting crossings cannot fail the way a .meas does when the ring is slow or stopped.
    let points = length(time)
    let above = (v(outp) - v(outn)) gt 0
    let now_above = above[1,points-1]
    let was_above = above[0,points-2]
    let stamp_time = time[1,points-1]
    let rising = (now_above gt was_above) * (stamp_time gt 15e-9)
    let count = mean(rising) * (points - 1)
    let stamps = rising * stamp_time
    let last = vecmax(stamps)
    let first = vecmin(stamps + (1 - rising))
    let fnow = 0
    if count > 2.5
      let fnow = (count - 1) / (last - first)
    end
    let f_trace = fnow / 1e6
    echo "search case $&case step $&step: vctrl $&vsim V, $&f_trace MHz"
    if abs(fnow / target - 1) < 0.003
      let done = 1
      break
    end

    * bracket the target: a fast point below it in vctrl, a slow or stopped one above
    if fnow > target
      let have_fast = 1
      let v_fast = vnext
    else
      let have_slow = 1
      let v_slow = vnext
    end

    * Secant step from the last running point. Without a bracket it moves at most 80 mV, or 50 mV down from a
    * stopped ring. Once bracketed, a secant point outside the bracket, or no secant at all, halves it instead.
    let secant_ok = 0
    let vnew = vnext
    if fnow > 0
      if have_last = 1
        if abs(fnow - flast) > 1e6
          let secant_ok = 1
          let vnew = vnext + (target - fnow) * (vnext - vlast) / (fnow - flast)
        end
      end
    end
    if have_fast * have_slow = 0
      if secant_ok = 0
        let vnew = vnext - 0.05
        if fnow > target
          let vnew = vnext + 0.04
        end
        if fnow > 0
          if fnow < target
            let vnew = vnext - 0.04
          end
        end
      end
      if vnew > vnext + 0.08
        let vnew = vnext + 0.08
      end
      if vnew < vnext - 0.08
        let vnew = vnext - 0.08
      end
    else
      let inside = secant_ok * (vnew gt v_fast) * (vnew lt v_slow)
      if inside = 0
        let vnew = (v_fast + v_slow) / 2
      end
    end
    if fnow > 0
      let have_last = 1
      let vlast = vnext
      let flast = fnow
    end
    let vnext = vnew
    let step = step + 1
  end

  meas tran icp_avg avg i(vmicp) from=25n to=50n
  meas tran ir_avg avg i(vmir) from=25n to=50n
  meas tran vx_avg avg v(vx) from=25n to=50n
  meas tran supply_avg avg i(vddb) from=25n to=50n
  meas tran icp_v avg v(icp) from=25n to=50n
  let icp_ua = icp_avg * 1e6
  let ir_ua = ir_avg * 1e6
  let supply_ua = -supply_avg * 1e6
  let f_mhz = fnow / 1e6
  let usable = done * (icp_ua gt icp_largest)
  if usable = 1
    let icp_largest = icp_ua
    let pump_case = case
    let pump_vctrl = vsim
  end
  let cases_found = cases_found + done
  if case = 0
    echo "f_n12_mhz = $&f_mhz"
    echo "vctrl_n12 = $&vsim"
    echo "icp_n12_ua = $&icp_ua"
    echo "icp_n12_v = $&icp_v"
    echo "ir_n12_ua = $&ir_ua"
    echo "vx_n12 = $&vx_avg"
    echo "supply_n12_ua = $&supply_ua"
    echo "search_n12_ok = $&done"
    let vctrl_n12_band1 = vsim
  end
  if case = 1
    echo "f_n12_band0_mhz = $&f_mhz"
    echo "vctrl_n12_band0 = $&vsim"
    echo "icp_n12_band0_ua = $&icp_ua"
    echo "ir_n12_band0_ua = $&ir_ua"
    echo "vx_n12_band0 = $&vx_avg"
    echo "search_n12_band0_ok = $&done"
    let vctrl_band0 = vsim
  end
  if case = 2
    echo "f_n24_mhz = $&f_mhz"
    echo "vctrl_n24 = $&vsim"
    echo "icp_n24_ua = $&icp_ua"
    echo "icp_n24_v = $&icp_v"
    echo "ir_n24_ua = $&ir_ua"
    echo "vx_n24 = $&vx_avg"
    echo "supply_n24_ua = $&supply_ua"
    echo "search_n24_ok = $&done"
    let vctrl_n24 = vsim
  end
  if case = 3
    echo "f_n24_band2_mhz = $&f_mhz"
    echo "vctrl_n24_band2 = $&vsim"
    echo "icp_n24_band2_ua = $&icp_ua"
    echo "search_n24_band2_ok = $&done"
  end
  if case = 4
    echo "f_n24_band1_mhz = $&f_mhz"
    echo "vctrl_n24_band1 = $&vsim"
    echo "icp_n24_band1_ua = $&icp_ua"
    echo "search_n24_band1_ok = $&done"
  end
  let case = case + 1
end

* back to N = 24 in band 3, where the pole runs below are taken
alterparam band1_n = 0
alterparam band0_n = 0
alterparam vctrl_set = $&vctrl_n24

* I_R low-pass, from vbn to the ir output at N = 24
reset
ac dec 20 1k 1g
let ir_gain = mag(i(vmir) / v(vbn))
let ir_norm = ir_gain / ir_gain[0]
let icp_gain = mag(i(vmicp) / v(vbn))
let icp_norm = icp_gain / icp_gain[0]
meas ac ir_pole when ir_norm=0.7071
meas ac icp_pole when icp_norm=0.7071
let ir_pole_hz = ir_pole
let ir_pole_khz = ir_pole / 1e3
let icp_pole_mhz = icp_pole / 1e6
echo "ir_pole_khz = $&ir_pole_khz"
echo "icp_pole_mhz = $&icp_pole_mhz"

* the same with the filter bypassed
alterparam fast_n = 0
reset
ac dec 20 1k 1g
let ir_gain = mag(i(vmir) / v(vbn))
let ir_norm = ir_gain / ir_gain[0]
meas ac ir_pole_fast when ir_norm=0.7071
let ir_pole_fast_khz = ir_pole_fast / 1e3
echo "ir_pole_fast_khz = $&ir_pole_fast_khz"

* end of the band search, bypassed: band 3 at N = 12 near the high tap, then band 0 at 300 MHz
* The step starts at 0.45 V or 80 mV below band 0's vctrl, whichever is lower. That is at or past the high tap
* through the converter at every corner (0.46, 0.44 and 0.51 V at tt, ss and ff), so the step is never smaller.
let vctrl_from = vctrl_band0 - 0.08
if vctrl_from > 0.45
  let vctrl_from = 0.45
end
alterparam ratio4_n = $&vsup
alterparam ratio3_n = 0
alterparam ratio2_n = 0
alterparam ratio1_n = $&vsup
alterparam ratio0_n = $&vsup
alterparam band1_n = 0
alterparam band0_n = 0
alterparam band1_n_after = $&vsup
alterparam band0_n_after = $&vsup
alterparam vctrl_set = $&vctrl_from
alterparam vctrl_after = $&vctrl_band0
alterparam step_time = $&t_step
alterparam release_time = $&t_release
reset
tran 20p $&t_stop

let ir_ua = i(vmir) * 1e6
let t_from = t_step - 10e-9
let t_final = t_release - 40e-9
meas tran ir_from avg ir_ua from=$&t_from to=$&t_step
meas tran gate_from avg v(xdut.filtered_gate) from=$&t_from to=$&t_step
meas tran ir_final avg ir_ua from=$&t_final to=$&t_release
meas tran gate_final avg v(xdut.filtered_gate) from=$&t_final to=$&t_release
echo "ir_step_from_ua = $&ir_from"
echo "ir_step_to_ua = $&ir_final"
echo "gate_step_from = $&gate_from"
echo "gate_step_to = $&gate_final"

* settling: the last sample outside 2 % of the final value, between the step and the release
let in_step = (time gt t_step) * (time lt t_release)
let outside = (abs(ir_ua - ir_final) gt 0.02 * ir_final) * in_step
let t_outside = vecmax(outside * time)
let settle_fast_ns = (t_outside - t_step) * 1e9
echo "ir_settle_fast_ns = $&settle_fast_ns"
* The final value is the mean of the last 40 ns before the release, so a run that is still moving there fails:
* its two halves must agree within 0.2 %.
let t_half = t_final + 20e-9
meas tran ir_first_half avg ir_ua from=$&t_final to=$&t_half
meas tran ir_second_half avg ir_ua from=$&t_half to=$&t_release
let settled = 0
if t_outside < t_final - 20e-9
  if abs(ir_from - ir_final) > 0.1 * ir_final
    if abs(ir_second_half - ir_first_half) < 0.002 * ir_final
      let settled = 1
    end
  end
end
echo "ir_settle_fast_ok = $&settled"

* Not simulated with the filter in: its RC takes the gate from gate_from to gate_final, and I_R is within 2 %
* once the gate is as near gate_final as it was at the bypassed run's last sample outside.
meas tran gate_edge find v(xdut.filtered_gate) at=$&t_outside
let gate_band = abs(gate_edge - gate_final)
let settle_slow_us = ln(abs(gate_from - gate_final) / gate_band) / (2 * pi * ir_pole_hz) * 1e6
echo "ir_settle_slow_us = $&settle_slow_us"

* release with the loop settled, from 10 to 30 ns after ir_fast falls, against the 20 ns before
* Short windows keep what is left of the settling out of the figure.
let t_before = t_release - 20e-9
let t_after = t_release + 10e-9
meas tran ir_held avg ir_ua from=$&t_before to=$&t_release
meas tran gate_held avg v(xdut.filtered_gate) from=$&t_before to=$&t_release
meas tran ir_released avg ir_ua from=$&t_after to=$&t_stop
meas tran gate_released avg v(xdut.filtered_gate) from=$&t_after to=$&t_stop
let release_pct = (ir_released / ir_held - 1) * 100
let release_gate_mv = (gate_released - gate_held) * 1e3
echo "ir_release_step_pct = $&release_pct"
echo "gate_release_step_mv = $&release_gate_mv"

* static leakage into the filtered gate: I_R held with the filter against I_R bypassed, at N = 12 band 0
alterparam step_time = 1
alterparam release_time = 1
alterparam band1_n = $&vsup
alterparam band0_n = $&vsup
alterparam vctrl_set = $&vctrl_band0
reset
op
let ir_bypassed = i(vmir)
alterparam fast_n = $&vsup
reset
op
let ir_leak_pct = (i(vmir) / ir_bypassed - 1) * 100
let gate_leak_uv = (v(xdut.resistor_gate) - v(xdut.filtered_gate)) * 1e6
echo "ir_leak_pct = $&ir_leak_pct"
echo "gate_leak_uv = $&gate_leak_uv"

* CP1 fed by the bias cell itself, at the case with the largest Icp that found its frequency
* The kit resistor of the pump's own testbench gives 22 to 26 uA at the hot corners, above anything the
* bias cell delivers there, so the pump's span and mismatch at the loop's own Icp are read here.
echo "pump_cases_found = $&cases_found"
if pump_case < 0
  echo "pump_case = -1"
else
  alterparam step_time = 1
  alterparam release_time = 1
  alterparam vctrl_set = $&pump_vctrl
  if pump_case < 2
    alterparam band1_n = $&vsup
    alterparam band0_n = 0
    if pump_case = 1
      alterparam band0_n = $&vsup
    end
    alterparam ratio4_n = $&vsup
    alterparam ratio3_n = 0
    alterparam ratio2_n = 0
    alterparam ratio1_n = $&vsup
    alterparam ratio0_n = $&vsup
  else
    alterparam band1_n = 0
    alterparam band0_n = 0
    if pump_case = 3
      alterparam band0_n = $&vsup
    end
    if pump_case = 4
      alterparam band1_n = $&vsup
    end
    alterparam ratio4_n = 0
    alterparam ratio3_n = 0
    alterparam ratio2_n = $&vsup
    alterparam ratio1_n = $&vsup
    alterparam ratio0_n = $&vsup
  end
  let pump_vtop = vsup - 0.35
  reset
  alter vup dc=0
  alter vupb dc=$&vsup
  op
  let pump_icp_ua = -i(vmvc) * 1e6
  dc vhold 0.30 $&pump_vtop 0.01
  let iup = -i(vmvc)
  set up_plot = $curplot
  alter vup dc=$&vsup
  alter vupb dc=0
  alter vdn dc=0
  alter vdnb dc=$&vsup
  dc vhold 0.30 $&pump_vtop 0.01
  alter vdn dc=$&vsup
  alter vdnb dc=0
  echo "pump_case = $&pump_case"
  echo "pump_icp_ua = $&pump_icp_ua"

  * A sweep that stopped early leaves a short vector or none, and then no figure is printed.
  let points = (pump_vtop - 0.30) / 0.01
  let up_points = length({$up_plot}.iup)
  let dn_points = length(i(vmvc))
  if up_points < points
    echo "pump_sweep_ok = 0"
  else
    if dn_points < points
      echo "pump_sweep_ok = 0"
    else
      let iup = {$up_plot}.iup
      let idn = i(vmvc)
      let avg = mean(iup)
      let up_span = (vecmax(iup) - vecmin(iup)) / avg * 100
      let dn_span = (vecmax(idn) - vecmin(idn)) / avg * 100
      let mism = vecmax(abs(iup - idn)) / avg * 100
      let vc_low = v(vc)[0]
      let vc_high = v(vc)[dn_points - 1]
      echo "pump_sweep_ok = 1"
      echo "pump_vc_from = $&vc_low"
      echo "pump_vc_to = $&vc_high"
      echo "pump_up_span_pct = $&up_span"
      echo "pump_dn_span_pct = $&dn_span"
      echo "pump_mismatch_pct = $&mism"
    end
  end
end

* back to N = 24 in band 3 for the power-down
alterparam band1_n = 0
alterparam band0_n = 0
alterparam ratio4_n = 0
alterparam ratio3_n = 0
alterparam ratio2_n = $&vsup
alterparam ratio1_n = $&vsup
alterparam ratio0_n = $&vsup
alterparam vctrl_set = $&vctrl_n24

* power-down with the ring still running
alterparam en_n = $&vsup
reset
op
let pd_supply_na = -i(vddb) * 1e9
let pd_icp_na = i(vmicp) * 1e9
let pd_ir_na = i(vmir) * 1e9
echo "pd_supply_na = $&pd_supply_na"
echo "pd_icp_na = $&pd_icp_na"
echo "pd_ir_na = $&pd_ir_na"
.endc

.end
