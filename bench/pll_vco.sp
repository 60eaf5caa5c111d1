pll_vco ring: frequency, swing, tail current and power in every band at three vc levels, and power at 600 MHz

.csparam vdd_c={vdd}

* supplies, the converter and the buffer on their own
vdd vdd 0 {vdd}
vvv vdd_vv 0 {vdd}
vbuf vdd_buf 0 {vdd}
vload vdd_load 0 {vdd}
vss vss 0 0

* vc, set per point in the loop below, through the loop filter's output resistance
vset vset 0 0.3
xrc vset vc vss rppd w=1u l=2u
xvv vc vctrl en vdd_vv vss pll_vv

* band bits and enable through kit inverters, so each source holds the inverse
vb1 b1_src 0 {vdd}
vb0 b0_src 0 {vdd}
ven en_src 0 0
xib1 band1 b1_src vdd vss sg13g2_inv_1
xib0 band0 b0_src vdd vss sg13g2_inv_1
xien en en_src vdd vss sg13g2_inv_1

xdut vctrl band1 band0 en outp outn vbn vdd vss pll_vco

* loads: the output buffer with its gate closed (open for the 600 MHz points), the prescaler's clock input on a
* supply of its own, and one tail unit of the bias cell's copy of I_T
xobuf outp outn out_en en clk_out clk_loc vdd_buf vss pll_obuf
vout_en out_en_src 0 {vdd}
xioe out_en out_en_src vdd vss sg13g2_inv_1
xcl clk_out vss cap_cmim w=25.8u l=25.8u
xpre pre_in clk_loc vdd_load vss sg13g2_inv_4
xcopy copy vbn copy_s vss sg13_lv_nmos w=1u l=0.26u
xcopy_sw copy_s vdd vss vss sg13_lv_nmos w=2u l=0.13u
vcopy copy 0 0.45

* Each run starts from a running ring (rising output crossing, vctrl near 0.55 V) rather than from its balanced
* state, which it leaves only slowly, so 18 ns of start-up covers every band and level.
.ic v(xdut.p1)=1.11 v(xdut.n1)=0.63 v(xdut.p2)=1.13 v(xdut.n2)=0.59 v(xdut.p3)=1.06 v(xdut.n3)=0.66 v(outp)=0.86 v(outn)=0.86
* Without rshunt (1 TOhm a node) the operating point failed at ss and -40 C, on node vc in band 0.
.option method=trap gminsteps=0 rshunt=1e12

.control
set num_threads=1
let top = vdd_c - 0.35
let target_mhz = 600
* Vectors made before the first analysis stay in the constant plot, so they outlive each run.
let f_level0 = 0
let f_level1 = 0
let f_level2 = 0
let vc_level0 = 0
let vc_level1 = 0
let vc_level2 = 0
let v_lo = 0
let f_lo = 0
let v_hi = 0
let f_hi = 0
let vc_try = 0
let vc_run = 0
let hit = 0
let tries = 0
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
  foreach level 0 1 2
    let vc_now = 0.3 + $level*(top - 0.3)/2
    if $level = 0
      set where = bottom
    end
    if $level = 1
      set where = middle
    end
    if $level = 2
      set where = top
    end
    alter vset dc = $&vc_now
    tran 20p 45n 0 20p
    let t1 = 0
    let t2 = 0
    meas tran t1 when v(outp)=v(outn) rise=1 from=18n
    meas tran t2 when v(outp)=v(outn) rise=4 from=18n
    meas tran vhi max v(outp) from=18n to=45n
    meas tran vlo min v(outp) from=18n to=45n
    meas tran ivdd avg i(vdd) from=18n to=45n
    meas tran ivv avg i(vvv) from=18n to=45n
    meas tran icopy avg i(vcopy) from=18n to=45n
    meas tran vtail avg v(xdut.tail1) from=18n to=45n
    meas tran vctrl_avg avg v(vctrl) from=18n to=45n
    let f_mhz = 0
    if t2 > t1
      let f_mhz = 3/(t2-t1)/1e6
    end
    let swing = vhi - vlo
    let p_mw = -ivdd*vdd_c*1000
    let vv_ua = -ivv*1e6
    let it_ua = -icopy*$units_now*1e6
    echo "f_b{$band}_{$where} = $&f_mhz"
    echo "vctrl_b{$band}_{$where} = $&vctrl_avg"
    echo "swing_b{$band}_{$where} = $&swing"
    echo "high_b{$band}_{$where} = $&vhi"
    echo "it_b{$band}_{$where} = $&it_ua"
    echo "power_b{$band}_{$where} = $&p_mw"
    echo "converter_ua_b{$band}_{$where} = $&vv_ua"
    echo "tail_b{$band}_{$where} = $&vtail"
    let f_level$level = f_mhz
    let vc_level$level = vc_now
  end

  * 600 MHz in every band that reaches it, with the fabric gate open into its 1 pF
  * vc is found by regula falsi from the three levels above, and power is taken over 12 whole ring cycles, so the
  * buffer's large supply ripple does not bias the mean.
  if f_level0 < target_mhz
    if f_level2 > target_mhz
      let v_lo = vc_level0
      let f_lo = f_level0
      let v_hi = vc_level2
      let f_hi = f_level2
      if f_level1 < target_mhz
        let v_lo = vc_level1
        let f_lo = f_level1
      else
        let v_hi = vc_level1
        let f_hi = f_level1
      end
      let vc_try = v_lo + (target_mhz - f_lo)*(v_hi - v_lo)/(f_hi - f_lo)
      let hit = 0
      let tries = 0
      alter vout_en dc = 0
      while tries < 6
        let vc_run = vc_try
        alter vset dc = $&vc_run
        tran 20p 45n 0 20p
        let t1 = 0
        let t2 = 0
        meas tran t1 when v(outp)=v(outn) rise=1 from=18n
        meas tran t2 when v(outp)=v(outn) rise=13 from=18n
        let f_now = 0
        if t2 > t1
          let f_now = 12/(t2 - t1)/1e6
        end
        if abs(f_now/target_mhz - 1) < 0.003
          let hit = 1
          break
        end
        if f_now < target_mhz
          let v_lo = vc_try
          let f_lo = f_now
        else
          let v_hi = vc_try
          let f_hi = f_now
        end
        let vc_try = v_lo + (target_mhz - f_lo)*(v_hi - v_lo)/(f_hi - f_lo)
        let tries = tries + 1
      end
      alter vout_en dc = $&vdd_c
      meas tran ivdd avg i(vdd) from=$&t1 to=$&t2
      meas tran ivv avg i(vvv) from=$&t1 to=$&t2
      meas tran ibuf avg i(vbuf) from=$&t1 to=$&t2
      let ring_mw = -ivdd*vdd_c*1000
      let converter_mw = -ivv*vdd_c*1000
      let vco_mw = ring_mw + converter_mw
      let obuf_mw = -ibuf*vdd_c*1000
      echo "f_600_b{$band}_mhz = $&f_now"
      echo "vc_600_b{$band} = $&vc_run"
      echo "search_600_b{$band}_ok = $&hit"
      echo "ring_600_b{$band}_mw = $&ring_mw"
      echo "converter_600_b{$band}_mw = $&converter_mw"
      echo "vco_600_b{$band}_mw = $&vco_mw"
      echo "obuf_600_b{$band}_mw = $&obuf_mw"
    end
  end
end
.endc

.end
