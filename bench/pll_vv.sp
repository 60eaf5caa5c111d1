pll_vv: vctrl against vc over the control window, loaded by the ring

.csparam vdd_c={vdd}

* supplies, the ring on its own source
vdd vdd 0 {vdd}
vring vdd_ring 0 {vdd}
vss vss 0 0

* vc through the loop filter's output resistance
vvc vc_src 0 dc 0.5 ac 1
xrc vc_src vc vss rppd w=0.5u l=5u

* enable and band 11 (the heaviest load) through kit inverters
ven en_src 0 0
vband band_src 0 0
xien en en_src vdd vss sg13g2_inv_1
xib1 band1 band_src vdd vss sg13g2_inv_1
xib0 band0 band_src vdd vss sg13g2_inv_1

xdut vc vctrl en vdd vss pll_vv
xvco vctrl band1 band0 en outp outn vbn vdd_ring vss pll_vco

* buffer input and wire on each output, probe current into vbn
xinp vss outp vss vss sg13_lv_nmos w=1u l=0.13u
xinn vss outn vss vss sg13_lv_nmos w=1u l=0.13u
xwp outp vss cparasitic c=3f
xwn outn vss cparasitic c=3f
iprobe vss vbn dc 0

* transient runs start from a running ring, near a rising output crossing
.ic v(xvco.p1)=1.10 v(xvco.n1)=0.55 v(xvco.p2)=1.12 v(xvco.n2)=0.51 v(xvco.p3)=1.04 v(xvco.n3)=0.59 v(outp)=0.82 v(outn)=0.82
.option gminsteps=0
.control
set num_threads=1
dc vvc 0 $&vdd_c 0.01
let top = vdd_c - 0.35
let gain = -deriv(v(vctrl))
meas dc vctrl_bottom find v(vctrl) at=0.3
meas dc vctrl_top find v(vctrl) at=$&top
meas dc vctrl_clamp find v(vctrl) at=$&vdd_c
meas dc gain_min min gain from=0.3 to=$&top
meas dc gain_max max gain from=0.3 to=$&top
meas dc gain_bottom find gain at=0.3

* active means a local gain of at least 0.1 V/V, a third of the mean
let sweep = v(vc)
let npoints = length(sweep)
let index = 0
while index < npoints - 1
  if gain[index] >= 0.1
    break
  end
  let index = index + 1
end
let active_from = floor(sweep[index]*100 + 0.5)/100

meas dc i_bottom find i(vdd) at=0.3
meas dc i_top find i(vdd) at=$&top
let kvv = (vctrl_bottom - vctrl_top)/(top - 0.3)
let i_bottom_ua = -i_bottom*1e6
let i_top_ua = -i_top*1e6
echo "vctrl_bottom = $&vctrl_bottom"
echo "vctrl_top = $&vctrl_top"
echo "vctrl_clamp = $&vctrl_clamp"
echo "kvv = $&kvv"
echo "gain_bottom = $&gain_bottom"
echo "gain_min = $&gain_min"
echo "gain_max = $&gain_max"
echo "active_from = $&active_from"
echo "supply_bottom_ua = $&i_bottom_ua"
echo "supply_top_ua = $&i_top_ua"
let gain_ratio = gain_max/gain_min
echo "gain_ratio = $&gain_ratio"

* noise referred to vc at four levels, worst of them
* The figure at vbn also holds the replica's noise, at the full weight of a vc change. The ring follows vbn more
* weakly than that with vctrl held, so the replica's share is weighted below.
setplot const
let level = 0
while level < 4
  let vc_now = 0.3 + level*(vdd_c - 0.65)/3
  alter vvc dc = $&vc_now
  noise v(vctrl) vvc lin 2 1e5 1e6
  noise v(vbn) vvc lin 2 1e5 1e6
  setplot const
  let level = level + 1
end

* Each noise run leaves two plots, spectrum then integral, so the spectra at vctrl are noise1, 5, 9 and 13.
let worst_ctrl = max(max(noise1.inoise_spectrum, noise5.inoise_spectrum), max(noise9.inoise_spectrum, noise13.inoise_spectrum))
let worst_bn = max(max(noise3.inoise_spectrum, noise7.inoise_spectrum), max(noise11.inoise_spectrum, noise15.inoise_spectrum))
let noise_vctrl_100k_nv = worst_ctrl[0]*1e9
let noise_vctrl_1m_nv = worst_ctrl[1]*1e9

* The replica's noise moves vbn with vctrl held. Its weight is the ring's response to vbn with vctrl held, from a
* probe current, over its response to vbn when vc moves it, both at the middle of the window.
let vc_mid = (vdd_c - 0.05)/2
alter vvc dc = $&vc_mid
tran 20p 20n 0 20p
meas tran held_t1 when v(outp)=v(outn) rise=1 from=8n
meas tran held_t2 when v(outp)=v(outn) rise=6 from=8n
meas tran held_vbn avg v(vbn) from=8n to=20n
let f_now = 5/(held_t2 - held_t1)
set f_held = "$&f_now"
set vbn_held = "$&held_vbn"
alter iprobe dc = 10u
tran 20p 20n 0 20p
meas tran probe_t1 when v(outp)=v(outn) rise=1 from=8n
meas tran probe_t2 when v(outp)=v(outn) rise=6 from=8n
meas tran probe_vbn avg v(vbn) from=8n to=20n
let f_now = 5/(probe_t2 - probe_t1)
set f_probe = "$&f_now"
set vbn_probe = "$&probe_vbn"
alter iprobe dc = 0
let vc_step = vc_mid + 0.02
alter vvc dc = $&vc_step
tran 20p 20n 0 20p
meas tran step_t1 when v(outp)=v(outn) rise=1 from=8n
meas tran step_t2 when v(outp)=v(outn) rise=6 from=8n
meas tran step_vbn avg v(vbn) from=8n to=20n
let f_now = 5/(step_t2 - step_t1)
set f_step = "$&f_now"
set vbn_step = "$&step_vbn"
setplot const
let by_probe = ($f_probe - $f_held)/($vbn_probe - $vbn_held)
let by_vc = ($f_step - $f_held)/($vbn_step - $vbn_held)
let replica_weight = by_probe/by_vc
let replica_100k = sqrt(max(worst_bn[0]^2 - worst_ctrl[0]^2, 0))
let replica_1m = sqrt(max(worst_bn[1]^2 - worst_ctrl[1]^2, 0))
let noise_vc_100k_nv = sqrt(worst_ctrl[0]^2 + (replica_weight*replica_100k)^2)*1e9
let noise_vc_1m_nv = sqrt(worst_ctrl[1]^2 + (replica_weight*replica_1m)^2)*1e9
let noise_vbn_100k_nv = worst_bn[0]*1e9
let noise_vbn_1m_nv = worst_bn[1]*1e9
echo "replica_weight = $&replica_weight"
echo "noise_vbn_100k_nv = $&noise_vbn_100k_nv"
echo "noise_vbn_1m_nv = $&noise_vbn_1m_nv"
echo "noise_vctrl_100k_nv = $&noise_vctrl_100k_nv"
echo "noise_vctrl_1m_nv = $&noise_vctrl_1m_nv"
echo "noise_vc_100k_nv = $&noise_vc_100k_nv"
echo "noise_vc_1m_nv = $&noise_vc_1m_nv"
.endc

.end
