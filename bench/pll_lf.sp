* pll_lf testbench

.param vstart=0 b1=0 b0=1

vdd vdd 0 {vdd}
vss vss 0 0

* preset code, applied at 100 ns through kit inverters
vp1 p1n 0 pulse({vdd} {vdd*(1-b1)} 100n 100p 100p 10u 20u)
vp0 p0n 0 pulse({vdd} {vdd*(1-b0)} 100n 100p 100p 10u 20u)
Xi1 preset1 p1n vdd vss sg13g2_inv_1
Xi0 preset0 p0n vdd vss sg13g2_inv_1

* vc held at its start value until 100 ns by a transmission gate
vst vst 0 {vstart}
vhold hin 0 pulse(0 {vdd} 100n 100p 100p 10u 20u)
Xh1 hold hin vdd vss sg13g2_inv_1
Xh2 holdb hold vdd vss sg13g2_inv_1
Xhn vc hold vst vss sg13_lv_nmos w=20u l=0.13u
Xhp vc holdb vst vdd sg13_lv_pmos w=40u l=0.13u

* I_R of about 45 uA through a kit resistor
Xrir vdd ir vss rppd w=1u l=61u

vmlf vdd vddlf 0
Xlf vc vx ir preset1 preset0 vddlf vss pll_lf

* second filter for MR, the leakage and the preset's source resistance, I_R swept through a kit resistor
* and vc on a source
vsw sws 0 0.93
Xrsw sws ir2 vss rppd w=1u l=38u
vr1 r1n 0 {vdd}
vr0 r0n 0 {vdd}
Xir1 rp1 r1n vdd vss sg13g2_inv_1
Xir0 rp0 r0n vdd vss sg13g2_inv_1
Xlf2 vc2 vx2 ir2 rp1 rp0 vdd vss pll_lf
vc2 vc2 0 0.6

* third filter for the end of the band search: high tap, then the middle tap for the 32 cycles
* before LOCKING, then released with nothing on vc
.param t_mid=100n t_release=1.38u
vq1 q1n 0 pwl(0 0 {t_release} 0 {t_release+100p} {vdd})
vq0 q0n 0 pwl(0 0 {t_mid} 0 {t_mid+100p} {vdd})
Xq1 qp1 q1n vdd vss sg13g2_inv_1
Xq0 qp0 q0n vdd vss sg13g2_inv_1
Xrir3 vdd ir3 vss rppd w=1u l=61u
Xlf3 vc3 vx3 ir3 qp1 qp0 vdd vss pll_lf

.option method=trap

.control
set num_threads=1
dc vsw 0.75 1.15 0.002
let iir = -i(vsw)
meas dc vx_44ua_v find v(vx2) when iir=44e-6
meas dc vx_v find v(vx2) when iir=45e-6
meas dc vx_46ua_v find v(vx2) when iir=46e-6
let rmr = (vx_46ua_v - vx_44ua_v) / 2e-6
echo "r_mr_ohm = $&rmr"

op
let supply = v(vdd)
set supply = "$&supply"
let idle = i(vmlf) * 1e6
echo "lf_supply_ua_preset_off = $&idle"

* leakage into vc with preset 00, over the window, I_R about 45 uA
let vtop = $supply - 0.35
set vtop = "$&vtop"
dc vc2 0.30 $vtop 0.01
let leak = vecmax(abs(i(vc2))) * 1e9
echo "vc_leak_na = $&leak"

* preset source resistance, vc 20 mV either side of each tap
set rworst = 0
foreach tap 1 2 3
  if $tap = 1
    let share = 0.27
    alter vr1 dc=$supply
    alter vr0 dc=0
  end
  if $tap = 2
    let share = 0.5
    alter vr1 dc=0
    alter vr0 dc=$supply
  end
  if $tap = 3
    let share = 0.69
    alter vr1 dc=0
    alter vr0 dc=0
  end
  let below = share * $supply - 0.02
  let above = share * $supply + 0.02
  set below = "$&below"
  set above = "$&above"
  dc vc2 $below $above 0.04
  let rtap = 0.04 / (i(vc2)[0] - i(vc2)[1])
  echo "preset_ohm_tap$tap = $&rtap"
  if rtap > $rworst
    set rworst = "$&rtap"
  end
end
echo "preset_source_ohm = $rworst"
alter vr1 dc=$supply
alter vr0 dc=$supply

set worst = 0

* every start against every tap
* Starts at 0 V, at each tap (1 to 3) and at the top of the window (4) cover up and down steps
* between the taps.
foreach start 0 1 2 3 4
  let vbegin = 0
  if $start = 1
    let vbegin = 0.27 * $supply
  end
  if $start = 2
    let vbegin = 0.5 * $supply
  end
  if $start = 3
    let vbegin = 0.69 * $supply
  end
  if $start = 4
    let vbegin = $supply - 0.35
  end
  set vbegin = "$&vbegin"
  alterparam vstart = $vbegin
  foreach tap 1 2 3
    if $tap = 1
      alterparam b1 = 0
      alterparam b0 = 1
    end
    if $tap = 2
      alterparam b1 = 1
      alterparam b0 = 0
    end
    if $tap = 3
      alterparam b1 = 1
      alterparam b0 = 1
    end
    if $tap ne $start
      reset
      tran 1n 2u 0 1n
      let last = length(v(vc)) - 1
      let vfinal = v(vc)[last]
      let away = abs(v(vc) - vfinal) gt 2e-3
      let settle = (vecmax(time * away) - 100e-9) * 1e9
      if $start = 0
        let tapshare = vfinal / $supply
        let ladder = i(vmlf)[last] * 1e6
        let vxclamp = v(vx)[last]
        echo "preset_v_tap$tap = $&vfinal"
        echo "preset_share_tap$tap = $&tapshare"
        echo "preset_settle_ns_from_zero_tap$tap = $&settle"
        if $tap = 2
          echo "lf_supply_ua_preset_on = $&ladder"
          echo "vx_preset_v = $&vxclamp"
        end
      end
      if $start = 4
        echo "preset_settle_ns_from_top_tap$tap = $&settle"
      end
      if settle > $worst
        set worst = "$&settle"
      end
    end
  end
end
echo "preset_settle_ns = $worst"

* release after the middle tap
* vx must sit on MR's own bias when the preset goes, or it carries vc with it through C1 as it settles
* after the release. The settled values are the mean of the run's last 200 ns, 2.4 us after the release.
reset
tran 1n 3.8u 0 1n
let t_before = 1.36e-6
let t_at = 1.38e-6
meas tran vx_held avg v(vx3) from=$&t_before to=$&t_at
meas tran vc_held avg v(vc3) from=$&t_before to=$&t_at
meas tran vx_free avg v(vx3) from=3.6u to=3.8u
meas tran vc_free avg v(vc3) from=3.6u to=3.8u
let vx_step = (vx_free - vx_held) * 1e3
let vc_step = (vc_free - vc_held) * 1e3
let in_mid = (time gt 100e-9) * (time lt t_at)
let vx_away = (abs(v(vx3) - vx_held) gt 2e-3) * in_mid
let vc_away = (abs(v(vc3) - vc_held) gt 2e-3) * in_mid
let vx_mid_settle = (vecmax(time * vx_away) - 100e-9) * 1e9
let vc_mid_settle = (vecmax(time * vc_away) - 100e-9) * 1e9
echo "vx_mid_settle_ns = $&vx_mid_settle"
echo "vc_mid_settle_ns = $&vc_mid_settle"
echo "vx_release_v = $&vx_held"
echo "vx_release_step_mv = $&vx_step"
echo "vc_release_step_mv = $&vc_step"
.endc

.end
