* pll_cp testbench

.param rlen=36u

vdd vdd 0 {vdd}
vss vss 0 0

* Icp, about 15 uA from a kit resistor and a PMOS mirror
* rlen = 70u and 20u give about 8 and 25 uA, the ends of the range over ratio and corner.
Xrb rb vss vss rhigh w=1u l={rlen}
Xpb rb rb vdd vdd sg13_lv_pmos w=32u l=1u ng=8
Xpo1 icp1 rb vdd vdd sg13_lv_pmos w=32u l=1u ng=8
Xpo2 icp2 rb vdd vdd sg13_lv_pmos w=32u l=1u ng=8
Xpo3 icp3 rb vdd vdd sg13_lv_pmos w=32u l=1u ng=8
Xpo4 icp4 rb vdd vdd sg13_lv_pmos w=32u l=1u ng=8

* static logic levels
Xlh hi vss vdd vss sg13g2_inv_1
Xll lo vdd vdd vss sg13g2_inv_1

* vc and vx sources
vvc vc 0 0.6
vvx vx 0 0.55

* up only, down only, and powered down with both switches on
vmu1 vc cu 0
vmu2 vx xu 0
Xup hi lo lo hi cu xu icp1 hi vdd vss pll_cp
vmd1 vc cd 0
vmd2 vx xd 0
Xdn lo hi hi lo cd xd icp2 hi vdd vss pll_cp
vml1 vc cl 0
vml2 vx xl 0
Xlk hi lo hi lo cl xl icp3 lo vdd vss pll_cp

* update pulses, equal UP and DN of 200 ps every 40 ns
* Each switch gate is driven through two kit inverters, so that the rise and fall delays of the
* inverters cancel and the UP and DN pulses stay equal in width at every corner.
vpa pa 0 pulse(0 {vdd} 10n 50p 50p 200p 40n)
vpb pb 0 pulse({vdd} 0 10n 50p 50p 200p 40n)
Xiu1 upa pa vdd vss sg13g2_inv_1
Xiu up upa vdd vss sg13g2_inv_1
Xiub1 upba pb vdd vss sg13g2_inv_1
Xiub upb upba vdd vss sg13g2_inv_1
Xid1 dna pa vdd vss sg13g2_inv_1
Xid dn dna vdd vss sg13g2_inv_1
Xidb1 dnba pb vdd vss sg13g2_inv_1
Xidb dnb dnba vdd vss sg13g2_inv_1

* charge copy, outputs held through kit resistors of about 200 ohm
vqc qcs 0 0.6
Xrqc qcs qcr vss rppd w=2u l=1.4u
vmq1 qcr qc 0
vqx qxs 0 0.55
Xrqx qxs qxr vss rppd w=2u l=1.4u
vmq2 qxr qx 0
vmqs vdd vddq 0
Xq up upb dn dnb qc qx icp4 hi vddq vss pll_cp

* vx with the filter's own MR, I_R through a kit resistor
vir irs 0 1.2
Xrir irs ir vss rppd w=1u l=40u
Xlf lfc vx_lf ir lo lo vdd vss pll_lf
vlfc lfc 0 0.6

.option method=trap

.control
set num_threads=1
op
let supply = v(vdd)
set supply = "$&supply"
let vtop = v(vdd) - 0.35
set vtop = "$&vtop"
echo "vc_top_v = $vtop"
let icp = -i(vmu1) * 1e6
let icp_v = v(icp1)
let icp_headroom = v(vdd) - v(icp1)
echo "icp_ua = $&icp"
echo "icp_v = $&icp_v"
echo "icp_headroom_v = $&icp_headroom"

* CP1 over the vc window
dc vvc 0.30 $vtop 0.01
let iup = -i(vmu1)
let idn = i(vmd1)
let avg = mean(iup)
let up_span = (vecmax(iup) - vecmin(iup)) / avg * 100
let dn_span = (vecmax(idn) - vecmin(idn)) / avg * 100
let mism = vecmax(abs(iup - idn)) / avg * 100
let leak = vecmax(abs(i(vml1))) * 1e12
let last = length(iup) - 1
let uplow = iup[0] * 1e6
let dnlow = idn[0] * 1e6
let upmid = iup[30] * 1e6
let dnmid = idn[30] * 1e6
let uptop = iup[last] * 1e6
let dntop = idn[last] * 1e6
echo "cp1_up_ua_v030 = $&uplow"
echo "cp1_dn_ua_v030 = $&dnlow"
echo "cp1_up_ua_v060 = $&upmid"
echo "cp1_dn_ua_v060 = $&dnmid"
echo "cp1_up_ua_vtop = $&uptop"
echo "cp1_dn_ua_vtop = $&dntop"
echo "cp1_up_span_pct = $&up_span"
echo "cp1_dn_span_pct = $&dn_span"
echo "cp1_mismatch_pct = $&mism"
echo "cp1_leak_pa = $&leak"

* dump node against vc with both pumps idle
dc vqc 0.30 $vtop 0.01
let offset = v(xq.dump1) - v(qc)
let off_lo = vecmin(offset) * 1000
let off_hi = vecmax(offset) * 1000
echo "cp1_dump_offset_min_mv = $&off_lo"
echo "cp1_dump_offset_max_mv = $&off_hi"

* CP2 over the vx range
dc vvx 0.40 0.70 0.01
let iup = -i(vmu2)
let idn = i(vmd2)
let avg = mean(iup)
let up_span = (vecmax(iup) - vecmin(iup)) / avg * 100
let dn_span = (vecmax(idn) - vecmin(idn)) / avg * 100
let mism = vecmax(abs(iup - idn)) / avg * 100
let leak = vecmax(abs(i(vml2))) * 1e12
let uplow = iup[0] * 1e6
let dnlow = idn[0] * 1e6
let uptop = iup[30] * 1e6
let dntop = idn[30] * 1e6
echo "cp2_up_ua_v040 = $&uplow"
echo "cp2_dn_ua_v040 = $&dnlow"
echo "cp2_up_ua_v070 = $&uptop"
echo "cp2_dn_ua_v070 = $&dntop"
echo "cp2_up_span_pct = $&up_span"
echo "cp2_dn_span_pct = $&dn_span"
echo "cp2_mismatch_pct = $&mism"
echo "cp2_leak_pa = $&leak"

* vx at I_R = 45 uA
dc vir 0.7 1.4 0.002
let iir = -i(vir)
meas dc vx_v find v(vx_lf) when iir=45e-6

* net charge per update into vc and vx, vc held at points over the window
* The first update settles the dump nodes, so the second one is measured.
alter vqc dc=0.30
tran 20p 60n
let qvc = -i(vmq1) * 1e15
let qvx = -i(vmq2) * 1e15
meas tran cp1_charge_fc_v030 integ qvc from=49n to=58n
meas tran cp2_charge_fc_v030 integ qvx from=49n to=58n

alter vqc dc=0.45
tran 20p 60n
let qvc = -i(vmq1) * 1e15
let qvx = -i(vmq2) * 1e15
meas tran cp1_charge_fc_v045 integ qvc from=49n to=58n
meas tran cp2_charge_fc_v045 integ qvx from=49n to=58n

alter vqc dc=0.60
tran 20p 60n
let qvc = -i(vmq1) * 1e15
let qvx = -i(vmq2) * 1e15
meas tran cp1_charge_fc_v060 integ qvc from=49n to=58n
meas tran cp2_charge_fc_v060 integ qvx from=49n to=58n
let pump_power = i(vmqs) * $supply * 1e6
meas tran cp_power_uw avg pump_power from=15n to=55n

alter vqc dc=$vtop
tran 20p 60n
let qvc = -i(vmq1) * 1e15
let qvx = -i(vmq2) * 1e15
meas tran cp1_charge_fc_vtop integ qvc from=49n to=58n
meas tran cp2_charge_fc_vtop integ qvx from=49n to=58n

* spans at the ends of the Icp range
foreach level 1 2
  if $level = 1
    alterparam rlen = 70u
    set name = low
  else
    alterparam rlen = 20u
    set name = high
  end
  reset
  op
  let icp = -i(vmu1) * 1e6
  echo "icp_ua_$name = $&icp"
  dc vvc 0.30 $vtop 0.01
  let iup = -i(vmu1)
  let idn = i(vmd1)
  let avg = mean(iup)
  let up_span = (vecmax(iup) - vecmin(iup)) / avg * 100
  let dn_span = (vecmax(idn) - vecmin(idn)) / avg * 100
  let mism = vecmax(abs(iup - idn)) / avg * 100
  echo "cp1_up_span_pct_icp_$name = $&up_span"
  echo "cp1_dn_span_pct_icp_$name = $&dn_span"
  echo "cp1_mismatch_pct_icp_$name = $&mism"
  dc vvx 0.40 0.70 0.01
  let iup = -i(vmu2)
  let idn = i(vmd2)
  let avg = mean(iup)
  let up_span = (vecmax(iup) - vecmin(iup)) / avg * 100
  let dn_span = (vecmax(idn) - vecmin(idn)) / avg * 100
  echo "cp2_up_span_pct_icp_$name = $&up_span"
  echo "cp2_dn_span_pct_icp_$name = $&dn_span"
end
.endc

.end
