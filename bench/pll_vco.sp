pll_vco ring: frequency, swing, tail current and power in every band

.csparam vdd_c={vdd}

* supplies, the buffer on its own source so the ring's power stands alone
vdd vdd 0 {vdd}
vbuf vdd_buf 0 {vdd}
vss vss 0 0

* control voltage, set per point in the loop below, through the V-V converter's output resistance
vset vset 0 {vdd-0.69}
xrc vset vctrl vss rppd w=0.5u l=5u

* band bits and enable through kit inverters, so each source holds the inverse
vb1 b1_src 0 {vdd}
vb0 b0_src 0 {vdd}
ven en_src 0 pulse({vdd} 0 0.5n 100p 100p 1 2)
xib1 band1 b1_src vdd vss sg13g2_inv_1
xib0 band0 b0_src vdd vss sg13g2_inv_1
xien en en_src vdd vss sg13g2_inv_1

xdut vctrl band1 band0 en outp outn vbn vdd vss pll_vco

* loads: the output buffer with its gate closed, and one tail unit of the bias cell's copy of I_T
xobuf outp outn out_en clk_out clk_loc vdd_buf vss pll_obuf
vout_en out_en_src 0 {vdd}
xioe out_en out_en_src vdd vss sg13g2_inv_1
xcl clk_out vss cap_cmim w=25.8u l=25.8u
xpre pre_in clk_loc vdd_buf vss sg13g2_inv_4
xcopy copy vbn copy_s vss sg13_lv_nmos w=1u l=0.26u
xcopy_sw copy_s vdd vss vss sg13_lv_nmos w=2u l=0.13u
vcopy copy 0 0.45

.option method=trap

.control
foreach band 0 1 2 3
  if $band = 0
    let units = 9
    alter vb1 dc = $&vdd_c
    alter vb0 dc = $&vdd_c
  end
  if $band = 1
    let units = 14
    alter vb1 dc = $&vdd_c
    alter vb0 dc = 0
  end
  if $band = 2
    let units = 21
    alter vb1 dc = 0
    alter vb0 dc = $&vdd_c
  end
  if $band = 3
    let units = 34
    alter vb1 dc = 0
    alter vb0 dc = 0
  end
  set units_now = $&units
  foreach vsg 620 690 760
    let vc_now = vdd_c - $vsg/1000
    alter vset dc = $&vc_now
    tran 20p 50n 0 20p
    let t1 = 0
    let t2 = 0
    meas tran t1 when v(outp)=v(outn) rise=1 from=25n
    meas tran t2 when v(outp)=v(outn) rise=4 from=25n
    meas tran vhi max v(outp) from=25n to=50n
    meas tran vlo min v(outp) from=25n to=50n
    meas tran ivdd avg i(vdd) from=25n to=50n
    meas tran icopy avg i(vcopy) from=25n to=50n
    meas tran vtail avg v(xdut.tail1) from=25n to=50n
    let f_mhz = 0
    if t2 > t1
      let f_mhz = 3/(t2-t1)/1e6
    end
    let swing = vhi - vlo
    let p_mw = -ivdd*vdd_c*1000
    let it_ua = -icopy*$units_now*1e6
    echo "f_b{$band}_vsg{$vsg} = $&f_mhz"
    echo "swing_b{$band}_vsg{$vsg} = $&swing"
    echo "high_b{$band}_vsg{$vsg} = $&vhi"
    echo "it_b{$band}_vsg{$vsg} = $&it_ua"
    echo "power_b{$band}_vsg{$vsg} = $&p_mw"
    echo "tail_b{$band}_vsg{$vsg} = $&vtail"
  end
end
.endc

.end
