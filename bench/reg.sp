REG1 and REG2 at the supply trough with VREF 3% high: output, loop gain, phase margin, supply transfer

* The supply sits 5 mV under the corner value (0.660 V at ss) and VREF is 3% above its 0.400 V
* design value, the worst headroom case of the budget. The loop is broken at the feedback node:
* the internal divider is opened by alter, and a bench copy of it feeds the amplifier's gate
* through a series test source. A 1 MH and 1 F break was tried first and gave loop gains above
* 100 dB at high frequency, a solver artefact of the element values.

.param vtrough = {vdd - 0.005}
.param vref_high = {1.03 * 0.400}

* REG1
Vdd1 vdd1 0 dc {vtrough} ac 0
Ven1s en1s 0 {vdd}
Ren1 en1s en1 {ref_ohm}
Vref1s vref1s 0 {vref_high}
Rref1 vref1s vref1 {2.2meg*res_scale}
Cref1 vref1 0 {1p*cap_scale}
Iref1 iref1 0 {5u/res_scale}
Xreg1 vdd1 0 en1 vref1 iref1 vout1 reg1
Vsink1 vsink1 0 0.7
Iload1 vsink1 gload1 0
Nload1d gload1 gload1 0 0 nmos_lvt l=20n nfin=1
Rload1 gload1 0 10meg
Nload1 vout1 gload1 0 0 nmos_lvt l=20n nfin=100
Rtop1 vout1 fbd1 {10k*res_scale}
Rbot1 fbd1 0 {20k*res_scale}
Vinj1 xreg1.fb fbd1 dc 0 ac 0

* REG2
Vdd2 vdd2 0 dc {vtrough} ac 0
Ven2s en2s 0 {vdd}
Ren2 en2s en2 {ref_ohm}
Vref2s vref2s 0 {vref_high}
Rref2 vref2s vref2 {2.2meg*res_scale}
Cref2 vref2 0 {1p*cap_scale}
Iref2 iref2 0 {10u/res_scale}
Xreg2 vdd2 0 en2 vref2 iref2 vout2 reg2
Vsink2 vsink2 0 0.7
Iload2 vsink2 gload2 0
Nload2d gload2 gload2 0 0 nmos_lvt l=20n nfin=10
Rload2 gload2 0 10meg
Nload2 vout2 gload2 0 0 nmos_lvt l=20n nfin=1000
Rtop2 vout2 fbd2 {1.5k*res_scale}
Rbot2 fbd2 0 {4k*res_scale}
Vinj2 xreg2.fb fbd2 dc 0 ac 0

.control
set num_threads=1
option method=trap

* Values are written as numbers here because braces are not expanded inside control.
* res_scale and cap_scale are read back from the instance values.
let rs1 = @r.xreg1.rtop[resistance] / 10e3
let rs2 = @r.xreg2.rtop[resistance] / 1.5e3
let top1 = 10e3 * rs1
let bot1 = 20e3 * rs1
let top2 = 1.5e3 * rs2
let bot2 = 4e3 * rs2
let off = 1e15

* LOAD STEPS
* The loads are mirrored 100 times from the bench currents and are raised in steps, so that every
* operating point starts from its neighbour.
compose load1 values 0 150e-6 300e-6 450e-6
compose load2 values 0 2.5e-3 5e-3 7.5e-3
let step = 0
set valid = 1

repeat 4
  let cur1 = load1[step] / 100
  let cur2 = load2[step] / 100
  alter iload1 dc = cur1
  alter iload2 dc = cur2

  * supply transfer of REG2, loop closed
  alter @r.xreg1.rtop[resistance] = top1
  alter @r.xreg1.rbot[resistance] = bot1
  alter @r.xreg2.rtop[resistance] = top2
  alter @r.xreg2.rbot[resistance] = bot2
  alter rtop1 = off
  alter rbot1 = off
  alter rtop2 = off
  alter rbot2 = off
  alter vinj1 ac = 0
  alter vinj2 ac = 0
  alter vdd1 ac = 1
  alter vdd2 ac = 1
  op
  let vo1 = v(vout1)
  let vo2 = v(vout2)
  if (vo1 lt 0.5) or (vo1 gt 0.7) or (vo2 lt 0.45) or (vo2 gt 0.7)
    echo "operating point out of range at step $&step: vout1 $&vo1 vout2 $&vo2"
    set valid = 0
  end
  set vo1s = "$&vo1"
  set vo2s = "$&vo2"
  let supply2 = v(vdd2)
  set supply2s = "$&supply2"
  ac dec 20 10 1g
  let h2 = db(v(vout2))
  meas ac h2_1 find h2 at=1e6
  meas ac h2_3 find h2 at=3e6
  meas ac h2_10 find h2 at=10e6
  meas ac h2_30 find h2 at=30e6
  meas ac h2_100 find h2 at=100e6
  meas ac h2_dc find h2 at=10
  let line2 = 10^(h2_dc / 20) * 0.01 * $supply2s / $vo2s * 100
  set h1s = "$&h2_1"
  set h3s = "$&h2_3"
  set h10s = "$&h2_10"
  set h30s = "$&h2_30"
  set h100s = "$&h2_100"
  set line2s = "$&line2"

  * loop gain, loop broken at the feedback node
  alter @r.xreg1.rtop[resistance] = off
  alter @r.xreg1.rbot[resistance] = off
  alter @r.xreg2.rtop[resistance] = off
  alter @r.xreg2.rbot[resistance] = off
  alter rtop1 = top1
  alter rbot1 = bot1
  alter rtop2 = top2
  alter rbot2 = bot2
  alter vdd1 ac = 0
  alter vdd2 ac = 0
  alter vinj1 ac = 1
  alter vinj2 ac = 1
  op
  let vb1 = v(vout1)
  let vb2 = v(vout2)
  if (abs(vb1 - $vo1s) gt 2e-3) or (abs(vb2 - $vo2s) gt 2e-3)
    echo "broken-loop operating point differs at step $&step: vout1 $&vb1 vout2 $&vb2"
    set valid = 0
  end
  ac dec 20 1 10g
  let t1 = -v(fbd1) / v(xreg1.fb)
  let t2 = -v(fbd2) / v(xreg2.fb)
  let t1db = db(t1)
  let t2db = db(t2)
  let t1ph = 180 / pi * cph(t1)
  let t2ph = 180 / pi * cph(t2)
  meas ac g1 find t1db at=10
  meas ac g2 find t2db at=10
  meas ac p1dc find t1ph at=10
  meas ac p2dc find t2ph at=10
  meas ac u1 when t1db=0
  meas ac u2 when t2db=0
  meas ac p1 find t1ph when t1db=0
  meas ac p2 find t2ph when t2db=0
  let pm1 = 180 + p1 - p1dc
  let pm2 = 180 + p2 - p2dc
  let u1m = u1 / 1e6
  let u2m = u2 / 1e6

  if $valid eq 1
    if step eq 0
      echo "reg1_none_vout_v = $vo1s"
      echo "reg1_none_loop_gain_db = $&g1"
      echo "reg1_none_pm_deg = $&pm1"
      echo "reg2_none_vout_v = $vo2s"
      echo "reg2_none_loop_gain_db = $&g2"
      echo "reg2_none_pm_deg = $&pm2"
    end
    if step eq 2
      echo "reg1_full_vout_v = $vo1s"
      echo "reg1_full_loop_gain_db = $&g1"
      echo "reg1_full_pm_deg = $&pm1"
      echo "reg1_full_unity_mhz = $&u1m"
      echo "reg2_full_vout_v = $vo2s"
      echo "reg2_full_loop_gain_db = $&g2"
      echo "reg2_full_pm_deg = $&pm2"
      echo "reg2_full_unity_mhz = $&u2m"
      echo "reg2_full_psrr_db_1mhz = $h1s"
      echo "reg2_full_psrr_db_3mhz = $h3s"
      echo "reg2_full_psrr_db_10mhz = $h10s"
      echo "reg2_full_psrr_db_30mhz = $h30s"
      echo "reg2_full_psrr_db_100mhz = $h100s"
      echo "reg2_full_line_pct = $line2s"
    end
    if step eq 3
      echo "reg1_heavy_vout_v = $vo1s"
      echo "reg1_heavy_loop_gain_db = $&g1"
      echo "reg1_heavy_pm_deg = $&pm1"
      echo "reg2_heavy_vout_v = $vo2s"
      echo "reg2_heavy_loop_gain_db = $&g2"
      echo "reg2_heavy_pm_deg = $&pm2"
      echo "reg2_heavy_psrr_db_1mhz = $h1s"
      echo "reg2_heavy_psrr_db_3mhz = $h3s"
      echo "reg2_heavy_psrr_db_10mhz = $h10s"
      echo "reg2_heavy_psrr_db_30mhz = $h30s"
      echo "reg2_heavy_psrr_db_100mhz = $h100s"
    end
  end

  unset h1s h3s h10s h30s h100s line2s
  unlet g1 g2 p1dc p2dc u1 u2 p1 p2 pm1 pm2 u1m u2m
  let step = step + 1
end
.endc

.end
