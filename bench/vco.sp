vco bench: bias, REG2 and ring over every band, with the supply step and REG2 supply path at the slow corner

.param step=0 sense=0 iring=2m path=0
.param vsup={vdd*(1+0.01*step)}
.options method=trap

.if (path == 0)

* SUPPLY
* step raises VDD by 1% with VCTRL held. The sense source adds 5.5 mV on VDD_VCO alone for the
* ring's S and carries the ring's current.
Vdd vdd 0 {vsup}
Vsense vreg vdd_vco {-sense}

* LOGIC INPUTS
* Each pin is a source behind the on-resistance of the controller's output inverter, measured at
* tt with 0.7 V of gate drive (3.6 kohm for a 2-fin PMOS, 2.6 kohm for a 2-fin NMOS). The pins
* hold still or step between segments, so the resistor is all of the inverter that the ring sees.
Ven en_src 0 {vsup}
Ren en_src en 3.6k ; PMOS on
Vfs fs_src 0 0
Rfs fs_src fs 2.6k ; NMOS on

* BAND LINES
* The sources are rewritten as PWL waveforms by the control section. A band line is high or low
* by segment, so its resistor takes the larger of the 4-fin inverter's two values, 1.8 kohm for
* the PMOS against 1.3 kohm for the NMOS.
Vb0 b0_src 0 0
Rb0 b0_src b0 1.8k
Vb1 b1_src 0 0
Rb1 b1_src b1 1.8k
Vb2 b2_src 0 0
Rb2 b2_src b2 1.8k
Vb3 b3_src 0 0
Rb3 b3_src b3 1.8k
Vb4 b4_src 0 0
Rb4 b4_src b4 1.8k

* CONTROL VOLTAGE
Vctl vctl_set 0 0.3
Rctl vctl_set vctrl {1k*res_scale}
Cctl vctrl 0 {1p*cap_scale}

* BLOCKS
Xbias vdd 0 en fs vref iref_reg1 iref_reg2 iref_cp iref_vco iref_pre bias
Xreg2 vdd 0 en vref iref_reg2 vreg reg2
Xring vdd_vco 0 vctrl iref_vco fs b0 b1 b2 b3 b4 ring_out ring

* OUTBUF FRONT END
* The ring drives outbuf's input stage and level shifter, the cell that outbuf itself holds. The
* rest of outbuf is left out. Its full-swing edges held the step ceiling at 1.0 to 1.5 ps and no
* figure reads them. With the whole of outbuf the ring's frequency and current came out the same
* within 0.001% (band 16 at 0.30 V, tt 25 C).
Xfront vdd vdd_vco 0 ring_out clk_ls outbuf_front

* LOADS
* The other bias sinks each feed a consumer's diode.
Nl_reg1 iref_reg1 iref_reg1 vdd vdd pmos_lvt l=40n nfin=4 ; REG1 reference diode
Nl_cp iref_cp iref_cp vdd vdd pmos_lvt l=40n nfin=8 ; pump reference diode
Nl_pre iref_pre iref_pre vdd vdd pmos_lvt l=40n nfin=4 ; preset reference diode
Cw_vref vref 0 {cwire*cap_scale}
Cw_vreg vreg 0 {cwire*cap_scale}
Cw_ring ring_out 0 {cwire*cap_scale}

* START STATE
* The ring starts from two of its stage nodes. At its balanced DC point the ring draws several
* milliamperes of crowbar current and the operating point does not converge.
* IREF_VCO gets a start value as well, because without it the first operating point fails at ss,
* -40 C with the passives at 0.8, where gmin and source stepping both give up.
.ic v(xring.r1)=0 v(xring.r2)=0.5
.nodeset v(vref)=0.4 v(vreg)=0.55 v(vdd_vco)=0.55 v(iref_vco)=0.3

.save v(ring_out) v(vdd_vco) i(vsense)

.else

* REG2 SUPPLY PATH
* A second bias and REG2 carry the ring's mean current for the AC run. The sink is a mirror from
* a bench current, since an ideal current source on VOUT upsets the operating point. The AC run
* reads them in alone (path = 1). With the main blocks disabled beside them, the unpowered ring
* and outbuf left nodes held by leakage alone, and at -40 C their operating point was singular.
Vdda vdda 0 dc {vdd} ac 1
Vena ena_src 0 0
Nena_p ena ena_src vdda vdda pmos_lvt l=20n nfin=2 ; controller output stage
Nena_n ena ena_src 0 0 nmos_lvt l=20n nfin=2 ; controller output stage
Vfsa fsa_src 0 {vdd}
Nfsa_p fsa fsa_src vdda vdda pmos_lvt l=20n nfin=2 ; controller output stage
Nfsa_n fsa fsa_src 0 0 nmos_lvt l=20n nfin=2 ; controller output stage
Xbiasa vdda 0 ena fsa vrefa ir1a ir2a icpa ivcoa iprea bias
Xreg2a vdda 0 ena vrefa ir2a vcoa reg2
Iring vdda sink_set {iring/100}
Nsink_set sink_set sink_set 0 0 nmos_lvt l=60n nfin=4 ; mirror input for the sink
Nsink vcoa sink_set 0 0 nmos_lvt l=60n nfin=400 ; ring's mean current as a DC sink
Nla_reg1 ir1a ir1a vdda vdda pmos_lvt l=40n nfin=4 ; REG1 reference diode
Nla_cp icpa icpa vdda vdda pmos_lvt l=40n nfin=8 ; pump reference diode
Nla_pre iprea iprea vdda vdda pmos_lvt l=40n nfin=4 ; preset reference diode
Nla_vco ivcoa ivcoa vcoa vcoa pmos_lvt l=40n nfin=6 ; ring reference diode
.nodeset v(vrefa)=0.4 v(vcoa)=0.55
.save v(vcoa)
.endif

.control
set num_threads=1

* RESULTS KEPT ACROSS RUNS
setplot const
let fail = 0
let vh = @vdd[dc]
let tau = @rctl[resistance]*@cctl[capacitance]
let edge = 50e-12
let settle = 0.6e-9
let hold = 2.5
let segment_settle = 0.35e-9
let segment_hold = 1.8
let t_supply = 6.5e-9
let ceiling = 2e-12
let supply_ceiling = 1.5e-12
let t_early = 0
let half = 0
let t_end = 0
let t_stop = 0
let t_from = 0
let t_next = 0
let t_switch = 0
let f_zero = 0
let f_est = 0
let code = 0
let level = 0
let seg_start = vector(64)
let seg_code = vector(64)
let f_seg = vector(64)
let flo = vector(32)
let fhi = vector(32)
let f_run = vector(3)
let i_run = vector(3)
let v_run = vector(3)
let overlap = 100
let ov = 0
let band = 0
let s_ring = 0
let step_pct = 0
let g_band = 0
let i_set = 0
let sh1 = 0
let sh3 = 0
let sh10 = 0
let sh30 = 0
let sh100 = 0
let fl = 0
let fh = 0

* BAND 0 ALONE
* Band 0 at 0.15 V differs by a third between corners, so a short run of it sets the frequency
* estimate from which the sweep's segments are sized.
* It also sets the step ceiling of the others to 1/400 of its period, about a hundredth of the
* period of band 31 at 0.45 V, so that every corner takes the same number of steps a period.
* At ff -40 C a run stopped with a step too small at twice that ceiling. A retry at a smaller
* step cannot help, because signoff voids a run in which any analysis stopped.
* A crossing that falls between the first two time points after from= is misread by meas, which
* returns a line through the second and third points instead, several ps early. Every crossing
* is therefore counted from five steps before its window, and the first one inside is taken.
let wc = vector(4)
let wc[0] = 0
let wc[1] = 0.15
let wc[2] = 1
let wc[3] = 0.15
alter @vctl[pwl] = wc
let t_stop = 0.3e-9 + settle + hold/0.95e9
tran 1p $&t_stop 0 $&ceiling
let t_end = time[length(time) - 1]
let half = v(vdd_vco)[0]/2
let t_from = 0.3e-9 + settle
let t_early = t_from - 5*ceiling
let t1 = -1
let t2 = -1
meas tran t1 when v(ring_out)=$&half rise=1 from=$&t_early
if t1 < t_from
  meas tran t1 when v(ring_out)=$&half rise=2 from=$&t_early
  meas tran t2 when v(ring_out)=$&half rise=3 from=$&t_early
else
  meas tran t2 when v(ring_out)=$&half rise=2 from=$&t_early
end
if t1 >= t_from and t2 > t1 and t2 < t_end
  let f_zero = 1/(t2 - t1)
else
  let f_zero = 0.95e9
  let fail = fail + 1
  echo band 0 run did not give one period
end
let ceiling = 0.05e-12*floor(1/(400*f_zero)/0.05e-12)
let step_ps = ceiling*1e12
echo vco bench: step ceiling $&step_ps ps
destroy all

* SWEEP SCHEDULE
* Bands 0 to 31 at 0.15 V, then 31 down to 0 at 0.45 V, one segment each, in one run from the
* operating point of band 0. A segment settles for 0.35 ns and then measures one period, from its
* first crossing of half VDD_VCO in either direction to its third. With the ring's duty cycle
* within 46 to 54% that takes at most 1.54 periods, and the segment holds 1.8 periods of the
* estimate, so that an estimate up to 15% high still leaves one whole period to measure. The
* estimate at 0.15 V has been up to 5% high (ss -40 C), and at 0.45 V it is 1.1 times that at
* 0.15 V, where every band has run at least 1.13 times faster. The log gives the least room left
* after a measured period.
* VCTRL sits behind an RC of 1 ns at tt and 1.44 ns at ss, which a plain step would need seven RC
* to follow within 0.1%. Its source is therefore driven to 0.75 V for ln 2 of the RC, which brings
* VCTRL to 0.45 V, and then held at 0.45 V. Two more RC let the gate load of the transconductor
* settle before band 31 is measured.
let t = 0.3e-9
let n = 0
while n < 64
  let code = n
  if n > 31
    let code = 63 - n
  end
  if n = 32
    let t_switch = t
    let t = t + edge + (0.6931 + 2)*tau
  end
  let seg_start[n] = t
  let seg_code[n] = code
  let f_est = f_zero*((10 + code)/10)^0.85
  if n > 31
    let f_est = 1.1*f_est
  end
  let t = t + segment_settle + segment_hold/f_est
  let n = n + 1
end
let t_stop = t

* BAND AND CONTROL WAVEFORMS
let w0 = vector(256)
let w1 = vector(256)
let w2 = vector(256)
let w3 = vector(256)
let w4 = vector(256)
let n = 0
while n < 64
  let t_on = seg_start[n] + edge
  let t_off = t_stop
  if n < 63
    let t_off = seg_start[n+1]
  end
  let code = seg_code[n]
  let level = vh*(code - 2*floor(code/2))
  let w0[4*n] = t_on
  let w0[4*n+1] = level
  let w0[4*n+2] = t_off
  let w0[4*n+3] = level
  let level = vh*(floor(code/2) - 2*floor(code/4))
  let w1[4*n] = t_on
  let w1[4*n+1] = level
  let w1[4*n+2] = t_off
  let w1[4*n+3] = level
  let level = vh*(floor(code/4) - 2*floor(code/8))
  let w2[4*n] = t_on
  let w2[4*n+1] = level
  let w2[4*n+2] = t_off
  let w2[4*n+3] = level
  let level = vh*(floor(code/8) - 2*floor(code/16))
  let w3[4*n] = t_on
  let w3[4*n+1] = level
  let w3[4*n+2] = t_off
  let w3[4*n+3] = level
  let level = vh*(floor(code/16) - 2*floor(code/32))
  let w4[4*n] = t_on
  let w4[4*n+1] = level
  let w4[4*n+2] = t_off
  let w4[4*n+3] = level
  let n = n + 1
end
let wc = vector(10)
let wc[0] = 0
let wc[1] = 0.15
let wc[2] = t_switch
let wc[3] = 0.15
let wc[4] = t_switch + edge
let wc[5] = 0.75
let wc[6] = t_switch + 0.6931*tau
let wc[7] = 0.75
let wc[8] = t_switch + 0.6931*tau + edge
let wc[9] = 0.45
alter @vb0[pwl] = w0
alter @vb1[pwl] = w1
alter @vb2[pwl] = w2
alter @vb3[pwl] = w3
alter @vb4[pwl] = w4
alter @vctl[pwl] = wc

* BAND SWEEP
tran 1p $&t_stop 0 $&ceiling
let t_end = time[length(time) - 1]
if t_end < t_stop*0.999
  let fail = fail + 1
  echo band sweep stopped early at $&t_end
end
let half = v(vdd_vco)[0]/2
let room = segment_hold
let n = 0
while n < 64
  let t_from = seg_start[n] + segment_settle
  let t_next = t_stop
  if n < 63
    let t_next = seg_start[n+1]
  end
  let t_early = t_from - 5*ceiling
  let t1 = -1
  let t3 = -1
  meas tran t1 when v(ring_out)=$&half cross=1 from=$&t_early
  if t1 < t_from
    meas tran t1 when v(ring_out)=$&half cross=2 from=$&t_early
    meas tran t3 when v(ring_out)=$&half cross=4 from=$&t_early
  else
    meas tran t3 when v(ring_out)=$&half cross=3 from=$&t_early
  end
  if t1 >= t_from and t3 > t1 and t3 < t_next
    let f_seg[n] = 1/(t3 - t1)
    if (t_next - t3)*f_seg[n] < room
      let room = (t_next - t3)*f_seg[n]
    end
  else
    let fail = fail + 1
    echo segment $&n did not give one whole period
  end
  let n = n + 1
end
echo vco bench: least room after a measured period $&room periods
let k = 0
while k < 32
  let flo[k] = f_seg[k]
  let fhi[k] = f_seg[63 - k]
  let fl = flo[k]/1e9
  let fh = fhi[k]/1e9
  echo band $&k GHz $&fl $&fh
  let k = k + 1
end
destroy all

* RANGE AND OVERLAP
let overlap = 100
let k = 0
while k < 31
  let ov = 100*(fhi[k] - flo[k+1])/(fhi[k] - flo[k])
  if ov < overlap
    let overlap = ov
  end
  let k = k + 1
end
let band = 0
let k = 1
while k < 32
  if abs((flo[k] + fhi[k])/2 - 3e9) < abs((flo[band] + fhi[band])/2 - 3e9)
    let band = k
  end
  let k = k + 1
end
if fail = 0
  let f_low = flo[0]/1e9
  let f_high = fhi[31]/1e9
  let reserve_low = 100*(1.5 - f_low)/1.5
  let reserve_high = 100*(f_high - 3.0)/3.0
  echo f_low_ghz = $&f_low
  echo f_high_ghz = $&f_high
  echo overlap_min_pct = $&overlap
  echo reserve_low_pct = $&reserve_low
  echo reserve_high_pct = $&reserve_high
  echo band_3ghz = $&band
else
  echo vco bench: $&fail measurements failed, no figures
end

* SUPPLY STEP AND RING SENSITIVITY
* Runs at the band nearest 3 GHz with VCTRL held at 0.30 V, each from its own settled operating
* point, so VREF and the filters have settled too: as is, VDD up 1%, and VDD_VCO alone up 5.5 mV.
* The supply step is judged at the slow corner at 125 C, and a run of the typical corner alone
* (signoff sim --corner tt) judges it at 25 C, so the VDD run is made at those two. It is also
* made at any process at 125 C with VDD at 0.665 V, the hot end at low supply. The REG2 supply
* path is budgeted at the slow corner, so the VDD_VCO run and the AC run are made there at every
* temperature.
* The deck tells the process by the oxide thickness of the corner's model cards (1.25 nm at ss,
* 1.0 nm at tt, 0.75 nm at ff). The corner's parameters cannot serve, since the passive spread is
* set apart from the process at the crossings.
* Ten periods are measured after 2 ns, and a run ends at 6.5 ns, which leaves room for ten
* periods down to 2.5 GHz.
* These runs take a step of 1.5 ps at most, because the supply step is a difference of about
* 0.007% between two runs. At ss 125 C it read 0.0070% at 0.75, 1.0 and 1.5 ps and 0.0054% at
* the sweep's 2.65 ps.
let temperature = @rctl[temp]
let oxide = @nmos_lvt[eot]
let path_runs = 0
let step_runs = 0
if oxide > 1.1e-9
  let path_runs = 1
  if temperature > 100
    let step_runs = 1
  end
end
if oxide > 0.9e-9 and oxide < 1.1e-9 and temperature > 20 and temperature < 30
  let step_runs = 1
end
if temperature > 100 and vh < 0.67
  let step_runs = 1
end
if path_runs = 1 or step_runs = 1
  let r = 0
  while r < 3
    let wanted = 1
    if r = 1 and step_runs = 0
      let wanted = 0
    end
    if r = 2 and path_runs = 0
      let wanted = 0
    end
    if wanted = 1
      if r = 0
        alterparam step = 0
        alterparam sense = 0
      end
      if r = 1
        alterparam step = 1
        alterparam sense = 0
      end
      if r = 2
        alterparam step = 0
        alterparam sense = 5.5e-3
      end
      reset
      let vh = @vdd[dc]
      let wb = vector(4)
      let wb[0] = 0
      let wb[2] = 1
      let wb[1] = vh*(band - 2*floor(band/2))
      let wb[3] = wb[1]
      alter @vb0[pwl] = wb
      let wb[1] = vh*(floor(band/2) - 2*floor(band/4))
      let wb[3] = wb[1]
      alter @vb1[pwl] = wb
      let wb[1] = vh*(floor(band/4) - 2*floor(band/8))
      let wb[3] = wb[1]
      alter @vb2[pwl] = wb
      let wb[1] = vh*(floor(band/8) - 2*floor(band/16))
      let wb[3] = wb[1]
      alter @vb3[pwl] = wb
      let wb[1] = vh*(floor(band/16) - 2*floor(band/32))
      let wb[3] = wb[1]
      alter @vb4[pwl] = wb
      let wb[1] = 0.3
      let wb[3] = 0.3
      alter @vctl[pwl] = wb
      tran 1p $&t_supply 0 $&supply_ceiling
      let t_end = time[length(time) - 1]
      if t_end < t_supply*0.999
        let fail = fail + 1
        echo supply run $&r stopped early at $&t_end
      end
      let half = v(vdd_vco)[0]/2
      let t_early = 2e-9 - 5*supply_ceiling
      let t1 = -1
      let t2 = -1
      meas tran t1 when v(ring_out)=$&half rise=1 from=$&t_early
      if t1 < 2e-9
        meas tran t1 when v(ring_out)=$&half rise=2 from=$&t_early
        meas tran t2 when v(ring_out)=$&half rise=12 from=$&t_early
      else
        meas tran t2 when v(ring_out)=$&half rise=11 from=$&t_early
      end
      meas tran i_mean avg i(vsense) from=$&t1 to=$&t2
      meas tran v_mean avg v(vdd_vco) from=$&t1 to=$&t2
      if t1 >= 2e-9 and t2 > t1
        let f_run[r] = 10/(t2 - t1)
        let i_run[r] = i_mean
        let v_run[r] = v_mean
      else
        let fail = fail + 1
        echo supply run $&r did not oscillate
      end
      destroy all
    end
    let r = r + 1
  end
  let g_band = (fhi[band] - flo[band])/0.3/f_run[0]
  if fail = 0
    let f_band = f_run[0]/1e9
    let i_band = i_run[0]*1e3
    echo f_band_3ghz_ghz = $&f_band
    echo ring_ma_3ghz = $&i_band
    echo g_3ghz_per_v = $&g_band
  end
  if step_runs = 1 and fail = 0
    let step_pct = 100*abs(f_run[1] - f_run[0])/f_run[0]
    echo supply_step_pct = $&step_pct
  end
end

* REG2 SUPPLY PATH
* The AC run reads in the second bias and REG2 alone, with the ring's mean current as their load.
if path_runs = 1
  let s_ring = (f_run[2] - f_run[0])/f_run[0]/(5.5e-3/v_run[0])
  alterparam step = 0
  alterparam sense = 0
  alterparam path = 1
  let i_set = i_run[0]
  alterparam iring = $&i_set
  reset
  ac lin 100 1e6 100e6
  let h = mag(v(vcoa))
  let sh = 20*log10(abs(s_ring)*h)
  let sh1 = sh[0]
  let sh3 = sh[2]
  let sh10 = sh[9]
  let sh30 = sh[29]
  let sh100 = sh[99]
  if fail = 0
    echo s_ring = $&s_ring
    echo sh_reg2_db_1mhz = $&sh1
    echo sh_reg2_db_3mhz = $&sh3
    echo sh_reg2_db_10mhz = $&sh10
    echo sh_reg2_db_30mhz = $&sh30
    echo sh_reg2_db_100mhz = $&sh100
  end
end

.endc
.end
