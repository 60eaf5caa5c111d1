* pll_cp testbench

.param rlen=36u

vdd vdd 0 {vdd}
vss vss 0 0

* Icp, about 15 uA from a kit resistor and a PMOS mirror
* rlen = 70u and 20u give about 8 and 25 uA, the ends of the range over ratio and corner.
Xrb rb vss vss rhigh w=1u l={rlen}
Xpb rb rb vdd vdd sg13_lv_pmos w=32u l=1u ng=8
Xpo icp rb vdd vdd sg13_lv_pmos w=32u l=1u ng=8

* enable, through two kit inverters
* The control section lowers ven for the leakage sweep with both switches on.
ven ens 0 {vdd}
Xie1 ena ens vdd vss sg13g2_inv_1
Xie en ena vdd vss sg13g2_inv_1

* update pulses, equal UP and DN of 200 ps every 40 ns
* Each switch gate is driven through two kit inverters, so that the rise and fall delays of the
* inverters cancel and the UP and DN pulses stay equal in width at every corner. The dc values
* hold both switches off; the control section alters them for the up-only and down-only sweeps.
vpau pau 0 dc 0 pulse(0 {vdd} 10n 50p 50p 200p 40n)
vpbu pbu 0 dc {vdd} pulse({vdd} 0 10n 50p 50p 200p 40n)
vpad pad 0 dc 0 pulse(0 {vdd} 10n 50p 50p 200p 40n)
vpbd pbd 0 dc {vdd} pulse({vdd} 0 10n 50p 50p 200p 40n)
Xiu1 upa pau vdd vss sg13g2_inv_1
Xiu up upa vdd vss sg13g2_inv_1
Xiub1 upba pbu vdd vss sg13g2_inv_1
Xiub upb upba vdd vss sg13g2_inv_1
Xid1 dna pad vdd vss sg13g2_inv_1
Xid dn dna vdd vss sg13g2_inv_1
Xidb1 dnba pbd vdd vss sg13g2_inv_1
Xidb dnb dnba vdd vss sg13g2_inv_1

* one pump, outputs held through kit resistors of about 200 ohm
* The DC sweeps read the currents here too: 15 uA moves vc by 3 mV, which the spans do not see.
vqc qcs 0 0.6
Xrqc qcs qcr vss rppd w=2u l=1.4u
vmq1 qcr qc 0
vqx qxs 0 0.55
Xrqx qxs qxr vss rppd w=2u l=1.4u
vmq2 qxr qx 0
vmqs vdd vddq 0
Xq up upb dn dnb qc qx icp en vddq vss pll_cp

.option method=trap

.control
set num_threads=1
op
let supply = v(vdd)
set supply = "$&supply"
let vtop = v(vdd) - 0.35
set vtop = "$&vtop"
echo "vc_top_v = $vtop"

* dump node against vc with both pumps idle
dc vqc 0.30 $vtop 0.01
let offset = v(xq.dump1) - v(qc)
let off_lo = vecmin(offset) * 1000
let off_hi = vecmax(offset) * 1000
echo "cp1_dump_offset_min_mv = $&off_lo"
echo "cp1_dump_offset_max_mv = $&off_hi"

* up only: Icp, then CP1 over the vc window and CP2 over the vx range
alter vpau dc=$supply
alter vpbu dc=0
op
let icp_now = -i(vmq1) * 1e6
let icp_v = v(icp)
let icp_headroom = v(vdd) - v(icp)
echo "icp_ua = $&icp_now"
echo "icp_v = $&icp_v"
echo "icp_headroom_v = $&icp_headroom"
dc vqc 0.30 $vtop 0.01
let iup1 = -i(vmq1)
set up1 = $curplot
dc vqx 0.40 0.70 0.01
let iup2 = -i(vmq2)
set up2 = $curplot
alter vpau dc=0
alter vpbu dc=$supply

* down only
alter vpad dc=$supply
alter vpbd dc=0
dc vqc 0.30 $vtop 0.01
let iup = {$up1}.iup1
let idn = i(vmq1)
let avg = mean(iup)
let up_span = (vecmax(iup) - vecmin(iup)) / avg * 100
let dn_span = (vecmax(idn) - vecmin(idn)) / avg * 100
let mism = vecmax(abs(iup - idn)) / avg * 100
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
dc vqx 0.40 0.70 0.01
let iup = {$up2}.iup2
let idn = i(vmq2)
let avg = mean(iup)
let up_span = (vecmax(iup) - vecmin(iup)) / avg * 100
let dn_span = (vecmax(idn) - vecmin(idn)) / avg * 100
let mism = vecmax(abs(iup - idn)) / avg * 100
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

* powered down with both switches on
alter ven dc=0
alter vpau dc=$supply
alter vpbu dc=0
dc vqc 0.30 $vtop 0.01
let leak = vecmax(abs(i(vmq1))) * 1e12
echo "cp1_leak_pa = $&leak"
dc vqx 0.40 0.70 0.01
let leak = vecmax(abs(i(vmq2))) * 1e12
echo "cp2_leak_pa = $&leak"
alter ven dc=$supply
alter vpau dc=0
alter vpbu dc=$supply
alter vpad dc=0
alter vpbd dc=$supply

* net charge per update into vc and vx, vc held at points over the window
* The first update settles the dump nodes, so the second one is measured. charge_max_fc is the
* largest magnitude of CP1's charge over these points; point 99 stands for VDD - 0.35 V.
set charge_max = 0
foreach point 30 45 60 75 99
  if $point = 99
    alter vqc dc=$vtop
    set name = vtop
  else
    alter vqc dc=0.$point
    set name = v0$point
  end
  tran 20p 60n
  let qvc = -i(vmq1) * 1e15
  let qvx = -i(vmq2) * 1e15
  meas tran charge_vc integ qvc from=49n to=58n
  meas tran charge_vx integ qvx from=49n to=58n
  echo "cp1_charge_fc_$name = $&charge_vc"
  echo "cp2_charge_fc_$name = $&charge_vx"
  let charge_abs = abs(charge_vc)
  if charge_abs > $charge_max
    set charge_max = "$&charge_abs"
  end
  if $point = 60
    let pump_power = i(vmqs) * $supply * 1e6
    meas tran cp_power_uw avg pump_power from=15n to=55n
  end
end
echo "charge_max_fc = $charge_max"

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
  alter vpau dc=$supply
  alter vpbu dc=0
  op
  let icp_now = -i(vmq1) * 1e6
  echo "icp_ua_$name = $&icp_now"
  dc vqc 0.30 $vtop 0.01
  let iup1 = -i(vmq1)
  set up1 = $curplot
  dc vqx 0.40 0.70 0.01
  let iup2 = -i(vmq2)
  set up2 = $curplot
  alter vpau dc=0
  alter vpbu dc=$supply
  alter vpad dc=$supply
  alter vpbd dc=0
  dc vqc 0.30 $vtop 0.01
  let iup = {$up1}.iup1
  let idn = i(vmq1)
  let avg = mean(iup)
  let up_span = (vecmax(iup) - vecmin(iup)) / avg * 100
  let dn_span = (vecmax(idn) - vecmin(idn)) / avg * 100
  let mism = vecmax(abs(iup - idn)) / avg * 100
  echo "cp1_up_span_pct_icp_$name = $&up_span"
  echo "cp1_dn_span_pct_icp_$name = $&dn_span"
  echo "cp1_mismatch_pct_icp_$name = $&mism"
  dc vqx 0.40 0.70 0.01
  let iup = {$up2}.iup2
  let idn = i(vmq2)
  let avg = mean(iup)
  let up_span = (vecmax(iup) - vecmin(iup)) / avg * 100
  let dn_span = (vecmax(idn) - vecmin(idn)) / avg * 100
  echo "cp2_up_span_pct_icp_$name = $&up_span"
  echo "cp2_dn_span_pct_icp_$name = $&dn_span"
  alter vpad dc=0
  alter vpbd dc=$supply
end
.endc

.end
