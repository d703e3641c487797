gate bench: outbuf retiming gate with ring and divider, enable, band and start-up timing

* SUPPLIES AND BIAS
* VDD_VCO stands in for REG2
Vdd vdd 0 {vdd}
Vvco vdd_vco 0 0.55
Xbias vdd 0 bias_en 0 vref iref_reg1 iref_reg2 iref_cp iref iref_pre bias
Rbias_en bias_en vdd {ref_ohm}

* BIAS LOADS
* the regulators, pump and preset each take their line through a diode-connected pmos
Nload_reg1 iref_reg1 iref_reg1 vdd vdd pmos_lvt l=40n nfin=4 ; REG1 input mirror
Nload_reg2 iref_reg2 iref_reg2 vdd vdd pmos_lvt l=40n nfin=4 ; REG2 input mirror
Nload_cp iref_cp iref_cp vdd vdd pmos_lvt l=40n nfin=4 ; pump input mirror
Nload_pre iref_pre iref_pre vdd vdd pmos_lvt l=40n nfin=4 ; preset input mirror

* CONTROL VOLTAGE
* held at mid window through the loop filter's series resistor and ripple capacitor
Vctl vctl_set 0 0.30
Rctl vctl_set vctrl {6k*res_scale}
Cctl vctrl 0 {1p*cap_scale}

* LOGIC DRIVERS
* EN is driven by an inverter on VDD, so its source holds the complement. It keeps a transistor
* driver because the latch samples its edge, and with a source behind a resistor one fine-sweep
* event at ff -40 C read as if a falling EN edge had been counted as a rise.
* The other pins are sources behind the on-resistance of the inverter that they replace, measured
* at tt with 0.7 V of gate drive (3.6 kohm for a 2-fin PMOS, 1.8 kohm for a 4-fin PMOS, the
* larger of each pair). They drive gates alone and keep the corner's edge time.
Ven en_src 0 pwl(0 {vdd} 1 {vdd})
Nen_p en en_src vdd vdd pmos_lvt l=20n nfin=2 ; controller output stage
Nen_n en en_src 0 0 nmos_lvt l=20n nfin=2 ; controller output stage
Vrstb rstb_src 0 pwl(0 0 1 0)
Rrstb rstb_src rstb 3.6k ; controller output stage
Vb0 b0_src 0 pwl(0 0 1 0)
Rb0 b0_src b0 1.8k ; band line driver
Vb1 b1_src 0 pwl(0 0 1 0)
Rb1 b1_src b1 1.8k ; band line driver
Vb2 b2_src 0 pwl(0 0 1 0)
Rb2 b2_src b2 1.8k ; band line driver
Vb3 b3_src 0 pwl(0 0 1 0)
Rb3 b3_src b3 1.8k ; band line driver
Vb4 b4_src 0 pwl(0 0 1 0)
Rb4 b4_src b4 1.8k ; band line driver

* STATIC INPUTS
* FS low
Rfs fs 0 {ref_ohm}

* BLOCKS
Xring vdd_vco 0 vctrl iref fs b0 b1 b2 b3 b4 ring_out ring
Xout vdd vdd_vco 0 ring_out en rstb ckdiv clkout outbuf

* LOADS
Cspine clkout 0 {spine_f*cap_scale}
Nspine_p spine clkout vdd vdd pmos_lvt l=20n nfin={spine_fins} ; next spine stage
Nspine_n spine clkout 0 0 nmos_lvt l=20n nfin={spine_fins} ; next spine stage
Cspine_next spine 0 {spine_f*cap_scale}
* The divider is replaced by its load on CKDIV, since it took over half of each run's CPU
* time and the clock at the output nand does not see it.
Cdiv_ck ckdiv 0 {0.7f*cap_scale} ; CKDIV edges as with the twelve clocked divider gates

* WIRE LOADS
Cw_ring ring_out 0 {cwire*cap_scale}
Cw_ckdiv ckdiv 0 {cwire*cap_scale}
Cw_spine spine 0 {cwire*cap_scale}
Cw_en en 0 {cwire*cap_scale}
Cw_rstb rstb 0 {cwire*cap_scale}
Cw_b0 b0 0 {cwire*cap_scale}
Cw_b1 b1 0 {cwire*cap_scale}
Cw_b2 b2 0 {cwire*cap_scale}
Cw_b3 b3 0 {cwire*cap_scale}
Cw_b4 b4 0 {cwire*cap_scale}
Cw_fs fs 0 {cwire*cap_scale}
Cw_vctrl vctrl 0 {cwire*cap_scale}
Cw_iref iref 0 {cwire*cap_scale}
Cw_vref vref 0 {cwire*cap_scale}
Cw_reg1 iref_reg1 0 {cwire*cap_scale}
Cw_reg2 iref_reg2 0 {cwire*cap_scale}
Cw_cp iref_cp 0 {cwire*cap_scale}
Cw_pre iref_pre 0 {cwire*cap_scale}
Cw_bias_en bias_en 0 {cwire*cap_scale}

* CORNER VALUE READ BY THE SCRIPT
Vedge edge_value 0 {ref_edge_s}

* START STATE
* The ring is started from two of its stage nodes. The latch state is changed per run.
.param master_ic=1 retimed_ic=1
.ic v(xring.r1)=0.1 v(xring.r2)=0.5
.ic v(xout.master)={master_ic*vdd} v(xout.master_n)={(1-master_ic)*vdd}
.ic v(xout.en_ret)={retimed_ic*vdd} v(xout.slave_n)={(1-retimed_ic)*vdd}

* Every node gets a 10 Gohm shunt. At ff and -40 C the off devices leave internal
* nodes so weakly tied that the operating point fails without it.
.options method=trap rshunt=1e10 klu

.control
set num_threads=1

* RESULTS AND STATE KEPT ACROSS RUNS
setplot const
let failed = 0
let glitch_enable = 0
let glitch_band = 0
let glitch_startup = 0
let pulse_min = 10
let vh = 0
let vvco = 0
let half = 0
let half_vco = 0
let nth = 0
let period_13 = 0
let en_rise = 0
let tedge = 0
let band_high = 28
let band_low = 8
let freq_high = 0
let freq_low = 0
let period_28 = 0
let edge_high = 0
let window_high = 0
let delay_sum = 0
let delay_count = 0
let probe_band = 0*vector(4)
let probe_freq = 0*vector(4)
let probe_start = 0*vector(4)
let event_source = 0*vector(64)
let event_latency = 0*vector(64)
let event_phase = 0*vector(64)
let event_pin = 0*vector(64)
let tr_en = 0*vector(1)
let lv_en = 0*vector(1)
let tr_rstb = 0*vector(1)
let lv_rstb = 0*vector(1)
let tr_b0 = 0*vector(1)
let lv_b0 = 0*vector(1)
let tr_b1 = 0*vector(1)
let lv_b1 = 0*vector(1)
let tr_b2 = 0*vector(1)
let lv_b2 = 0*vector(1)
let tr_b3 = 0*vector(1)
let lv_b3 = 0*vector(1)
let tr_b4 = 0*vector(1)
let lv_b4 = 0*vector(1)
let band_now = 0
let seg = 0
let more = 0
let stop_at = 0
let period = 0
let period_fine = 0
let last_rise = 0
let phase_edge = 0
let inverter_delay = 0
let plan = 0
let step = 0
let en_fall = 0
let count = 0
let ceiling = 3p
let invert_en = 1
let invert_rstb = 0
let invert_b0 = 0
let invert_b1 = 0
let invert_b2 = 0
let invert_b3 = 0
let invert_b4 = 0
let early = 0

* levels and edge time from the sources, since a bare operating point of this bench
* without the start state may not converge
let vh = @vdd[dc]
let vvco = @vvco[dc]
let tedge = @vedge[dc]
let half = vh/2
let half_vco = vvco/2

* Run 0 probes four bands for the band choice and starts with the latch set.
* Runs 1 and 2 sweep the enable at the bands nearest 3.0 and 1.5 GHz, the fine
* steps around the sampling edge at 3.0 GHz only.
* Run 3 steps the band from 13 to 28 at 16 phases while the gate is held off.
foreach run 0 1 2 3
  if failed > 0
    break
  end

  * LATCH START STATE AND STIMULI
  if $run = 0
    alterparam master_ic=1
    alterparam retimed_ic=1
  end
  if $run = 1
    alterparam master_ic=1
    alterparam retimed_ic=0
  end
  if $run = 2
    alterparam master_ic=0
    alterparam retimed_ic=1
  end
  if $run = 3
    alterparam master_ic=0
    alterparam retimed_ic=0
  end
  reset
  destroy all

  let tr_en = 0*vector(2)
  let lv_en = 0*vector(2)
  let tr_rstb = 0*vector(3)
  let lv_rstb = 0*vector(3)
  let tr_rstb[2] = 1n
  let lv_rstb[2] = 1
  if $run = 0
    let band_now = 4
  end
  if $run = 1
    let band_now = band_high
  end
  if $run = 2
    let band_now = band_low
  end
  if $run = 3
    let band_now = 13
  end
  let tr_b0 = 0*vector(2)
  let lv_b0 = 0*vector(2) + band_now % 2
  let tr_b1 = 0*vector(2)
  let lv_b1 = 0*vector(2) + floor(band_now/2) % 2
  let tr_b2 = 0*vector(2)
  let lv_b2 = 0*vector(2) + floor(band_now/4) % 2
  let tr_b3 = 0*vector(2)
  let lv_b3 = 0*vector(2) + floor(band_now/8) % 2
  let tr_b4 = 0*vector(2)
  let lv_b4 = 0*vector(2) + floor(band_now/16) % 2
  * STEP CEILING
  * Every run takes 3 ps, although 4 ps would hold about 80 steps of a 3.0 GHz period. At ff and
  * -40 C, 4 ps stopped the 1.5 GHz run with a time step too small when outbuf carried the planted
  * fault, and 6 ps stopped it clean.
  let ceiling = 3p

  if $run = 0
    * bands 4, 12, 20 and 28 for 1.3 ns each, the first with start-up time
    let probe_band = 0*vector(4)
    let probe_band[0] = 4
    let probe_band[1] = 12
    let probe_band[2] = 20
    let probe_band[3] = 28
    let probe_start = 0*vector(4)
    let probe_start[0] = 0.4n
    let probe_start[1] = 2.0n
    let probe_start[2] = 3.3n
    let probe_start[3] = 4.6n
    let tr_b3 = 0*vector(5)
    let lv_b3 = 0*vector(5)
    let tr_b3[2] = 2.0n
    let lv_b3[2] = 1
    let tr_b3[3] = 3.3n
    let tr_b3[4] = 4.6n
    let lv_b3[4] = 1
    let tr_b4 = 0*vector(3)
    let lv_b4 = 0*vector(3)
    let tr_b4[2] = 3.3n
    let lv_b4[2] = 1
    let stop_at = 5.9n
  else
    let stop_at = 1.8n
  end

  let seg = 0
  let more = 1
  while more > 0

    * SOURCE WAVEFORMS
    * Each list starts with two entries at time 0. A transition is centred on its listed
    * time. Past points never change, so the waveforms can be rebuilt while paused.
    foreach pin en rstb b0 b1 b2 b3 b4
      let ptime = tr_$pin
      let plev = abs(lv_$pin - invert_$pin)
      let np = length(ptime)
      let pw = 0*vector(4*np)
      let pw[0] = 0
      let pw[1] = vh*plev[0]
      let npts = 2
      let q = 1
      while q < np
        if abs(plev[q] - plev[q-1]) > 0.5
          let pw[npts] = ptime[q] - tedge/2
          let pw[npts+1] = vh*plev[q-1]
          let pw[npts+2] = ptime[q] + tedge/2
          let pw[npts+3] = vh*plev[q]
          let npts = npts + 4
        end
        let q = q + 1
      end
      let pwl_points = pw[0,npts-1]
      alter v$pin pwl = pwl_points
    end

    * RUN TO THE NEXT STOP
    delete all
    stop when time > $&stop_at
    if seg = 0
      tran $&ceiling 300n
    else
      resume
    end
    let reached = time[length(time)-1]
    if reached < stop_at - 10p
      echo "gate bench: run $run segment stopped at $&reached before $&stop_at"
      let failed = failed + 1
      break
    end
    let more = 0

    * PERIOD AT THE STOP
    let tl = -1
    let tp = -1
    meas tran tl when v(ring_out)=$&half_vco rise=LAST > /dev/null
    let tl_before = tl - 10p
    meas tran tp when v(ring_out)=$&half_vco rise=LAST to=$&tl_before > /dev/null
    if tp < 0
      echo "gate bench: run $run has no ring edges"
      let failed = failed + 1
      break
    end
    let last_rise = tl
    let period = tl - tp

    * BAND CHOICE
    if $run = 0
      let q = 0
      while q < 4
        let from_time = probe_start[q] + 0.2n
        let to_time = probe_start[q] + 1.3n
        if q = 0
          let to_time = 2.0n
        end
        let tl = -1
        let tp = -1
        meas tran tl when v(ring_out)=$&half_vco rise=LAST from=$&from_time to=$&to_time > /dev/null
        let tl_before = tl - 10p
        meas tran tp when v(ring_out)=$&half_vco rise=LAST from=$&from_time to=$&tl_before > /dev/null
        if tp < 0
          echo "gate bench: no frequency for probe band"
          let failed = failed + 1
        else
          let probe_freq[q] = 1/(tl - tp)
        end
        let q = q + 1
      end
      let period_28 = 1/probe_freq[3]
      foreach target 3e9 1.5e9
        let q = 0
        if $target > probe_freq[1]
          let q = 1
        end
        if $target > probe_freq[2]
          let q = 2
        end
        let slope = (probe_band[q+1] - probe_band[q])/(probe_freq[q+1] - probe_freq[q])
        let pick = floor(probe_band[q] + ($target - probe_freq[q])*slope + 0.5)
        if pick < 0
          let pick = 0
        end
        if pick > 31
          let pick = 31
        end
        if $target > 2e9
          let band_high = pick
        else
          let band_low = pick
        end
      end
      let f4 = probe_freq[0]
      let f12 = probe_freq[1]
      let f20 = probe_freq[2]
      let f28 = probe_freq[3]
      echo "gate bench: bands 4 12 20 28 run at $&f4 $&f12 $&f20 $&f28 Hz"
      echo "gate bench: bands $&band_high and $&band_low picked for 3.0 and 1.5 GHz"
    end

    * ENABLE SWEEP
    if $run = 1 or $run = 2
      if seg = 0
        * 16 coarse positions, one every 3 periods, each 1/16 period later in the cycle
        let count = 16
        let tr_en = 0*vector(2 + 2*count)
        let lv_en = 0*vector(2 + 2*count)
        let q = 0
        while q < count
          let rise_time = last_rise + (3*q + 2 + q/16)*period
          let event_source[q] = rise_time
          let tr_en[2*q+2] = rise_time
          let lv_en[2*q+2] = 1
          let tr_en[2*q+3] = rise_time + 1.5*period
          let q = q + 1
        end
        let stop_at = last_rise + (3*count + 3)*period
        let more = 1
      end
      if seg = 1
        * latency from each enable edge to the first output edge
        let q = 0
        let delay_acc = 0
        while q < 16
          let te = -1
          let tq = -1
          let tin = -1
          let nth = q + 1
          meas tran te when v(en)=$&half rise=$&nth > /dev/null
          let early = te - 5*ceiling
          meas tran tq when v(clkout)=$&half rise=1 from=$&early > /dev/null
          if tq < te
            let tq = -1
            meas tran tq when v(clkout)=$&half rise=2 from=$&early > /dev/null
          end
          meas tran tin when v(ring_out)=$&half_vco rise=LAST to=$&te > /dev/null
          if tq < 0 or tin < 0
            echo "gate bench: coarse enable event without output"
            let failed = failed + 1
          end
          let event_pin[q] = te
          let event_latency[q] = tq - te
          let event_phase[q] = (te - tin)/period
          let delay_acc = delay_acc + te - event_source[q]
          let q = q + 1
        end
        let inverter_delay = delay_acc/16

        * period from every edge since the latch was released
        let tfirst = -1
        let early = 1n - 5*ceiling
        meas tran tfirst when v(ring_out)=$&half_vco rise=1 from=$&early > /dev/null
        if tfirst < 1n
          let tfirst = -1
          meas tran tfirst when v(ring_out)=$&half_vco rise=2 from=$&early > /dev/null
        end
        let cycles = floor((last_rise - tfirst)/period + 0.5)
        let period_fine = (last_rise - tfirst)/cycles
        let period = period_fine

        * The latency grows by a whole period where the enable crosses the sampling edge.
        let phase_edge = -1
        let sorted = sortorder(event_phase[0,15])
        let q = 0
        while q < 16
          let a = sorted[q]
          let b = sorted[(q+1) % 16]
          if event_latency[b] - event_latency[a] > period/2
            let phase_b = event_phase[b]
            if phase_b < event_phase[a]
              let phase_b = phase_b + 1
            end
            let phase_edge = (event_phase[a] + phase_b)/2
            if phase_edge >= 1
              let phase_edge = phase_edge - 1
            end
          end
          let q = q + 1
        end
        if phase_edge < 0
          echo "gate bench: no sampling edge found in the coarse sweep"
          let phase_edge = 0.5
        end

        * 21 fine positions in 2 ps steps across the sampling edge, at 3 GHz only
        if $run = 2
          let freq_low = 1/period_fine
        else
          let count = 21
          let old = length(tr_en)
          let tr_keep = tr_en
          let lv_keep = lv_en
          let tr_en = 0*vector(old + 2*count)
          let lv_en = 0*vector(old + 2*count)
          let q = 0
          while q < old
            let tr_en[q] = tr_keep[q]
            let lv_en[q] = lv_keep[q]
            let q = q + 1
          end
          let q = 0
          while q < count
            let rise_time = last_rise + (3*q + 2 + phase_edge)*period + (q - 10)*2p - inverter_delay
            let event_source[16+q] = rise_time
            let tr_en[old+2*q] = rise_time
            let lv_en[old+2*q] = 1
            let tr_en[old+2*q+1] = rise_time + 1.5*period
            let q = q + 1
          end
          let stop_at = last_rise + (3*count + 3)*period
          let more = 1
        end
      end
      if seg = 2
        let q = 0
        let edge_found = 0
        while q < 21
          let te = -1
          let tq = -1
          let tin = -1
          let nth = q + 17
          meas tran te when v(en)=$&half rise=$&nth > /dev/null
          let early = te - 5*ceiling
          meas tran tq when v(clkout)=$&half rise=1 from=$&early > /dev/null
          if tq < te
            let tq = -1
            meas tran tq when v(clkout)=$&half rise=2 from=$&early > /dev/null
          end
          meas tran tin when v(ring_out)=$&half_vco rise=LAST to=$&te > /dev/null
          if tq < 0 or tin < 0
            echo "gate bench: fine enable event without output"
            let failed = failed + 1
          end
          let event_pin[16+q] = te - tin
          let event_latency[16+q] = tq - te
          let q = q + 1
        end
        let q = 0
        while q < 20
          let a = 16 + q
          if event_latency[a+1] - event_latency[a] > period/2
            let sample_edge = (event_pin[a] + event_pin[a+1])/2
            let sample_window = event_pin[a+1] - event_pin[a]
            let edge_found = 1
          end
          let q = q + 1
        end
        if edge_found = 0
          echo "gate bench: the fine sweep shows no sampling edge"
          let sample_edge = -1
          let sample_window = -1
        end
        let freq_high = 1/period_fine
        let edge_high = sample_edge
        let window_high = sample_window
        echo "gate bench: run $run fine sweep, enable position after the ring edge and latency (s)"
        let q = 16
        while q < 37
          let show_pin = event_pin[q]
          let show_latency = event_latency[q]
          echo "  $&show_pin $&show_latency"
          let q = q + 1
        end
      end
    end

    * BAND STEPS
    * The enable falls two reference cycles (8 ns) before the first step and stays low.
    if $run = 3
      if seg = 0
        let tr_en = 0*vector(4)
        let lv_en = 0*vector(4)
        let period_13 = period
        let en_rise = last_rise + 2.3*period
        let en_fall = en_rise + 2*period
        let tr_en[2] = en_rise
        let lv_en[2] = 1
        let tr_en[3] = en_fall
        let plan = en_fall + 8n
        let step = 0
        let stop_at = plan - 0.5n
        let more = 1
      else
        if step < 16
          * up step at phase step/16 of the band 13 period, down again 0.4 ns later
          let wait = ceil((plan - last_rise)/period_13 - step/16)
          let up = last_rise + (wait + step/16)*period_13
          let old = length(tr_b0)
          let tr_keep = tr_b0
          let lv_keep = lv_b0
          let tr_b0 = 0*vector(old + 2)
          let lv_b0 = 0*vector(old + 2)
          let q = 0
          while q < old
            let tr_b0[q] = tr_keep[q]
            let lv_b0[q] = lv_keep[q]
            let q = q + 1
          end
          let tr_b0[old] = up
          let lv_b0[old] = 0
          let tr_b0[old+1] = up + 0.4n
          let lv_b0[old+1] = 1
          let tr_keep = tr_b4
          let lv_keep = lv_b4
          let tr_b4 = 0*vector(old + 2)
          let lv_b4 = 0*vector(old + 2)
          let q = 0
          while q < old
            let tr_b4[q] = tr_keep[q]
            let lv_b4[q] = lv_keep[q]
            let q = q + 1
          end
          let tr_b4[old] = up
          let lv_b4[old] = 1
          let tr_b4[old+1] = up + 0.4n
          let lv_b4[old+1] = 0
          let stop_at = up + 0.9n
          let plan = stop_at + 0.1n
          let step = step + 1
          let more = 1
        else
          if step = 16
            * last up step, then the output is enabled at band 28
            let old = length(tr_b0)
            let tr_keep = tr_b0
            let lv_keep = lv_b0
            let tr_b0 = 0*vector(old + 1)
            let lv_b0 = 0*vector(old + 1)
            let tr_keep4 = tr_b4
            let lv_keep4 = lv_b4
            let tr_b4 = 0*vector(old + 1)
            let lv_b4 = 0*vector(old + 1)
            let q = 0
            while q < old
              let tr_b0[q] = tr_keep[q]
              let lv_b0[q] = lv_keep[q]
              let tr_b4[q] = tr_keep4[q]
              let lv_b4[q] = lv_keep4[q]
              let q = q + 1
            end
            let tr_b0[old] = plan
            let lv_b0[old] = 0
            let tr_b4[old] = plan
            let lv_b4[old] = 1
            let tr_en = 0*vector(6)
            let lv_en = 0*vector(6)
            let tr_en[2] = en_rise
            let lv_en[2] = 1
            let tr_en[3] = en_fall
            let tr_en[4] = plan + 1n
            let lv_en[4] = 1
            let tr_en[5] = plan + 1n + 4*period_28
            let step = 17
            let stop_at = plan + 2.5n + 4*period_28
            let more = 1
          else
            * phase of every up step at the band line
            echo "gate bench: band step phases in band 13 periods"
            let q = 0
            while q < 16
              let tb = -1
              let tin = -1
              let nth = q + 1
              meas tran tb when v(b4)=$&half rise=$&nth > /dev/null
              meas tran tin when v(ring_out)=$&half_vco rise=LAST to=$&tb > /dev/null
              let step_phase = (tb - tin)/period_13
              echo "  step $&q at $&tb, phase $&step_phase"
              let q = q + 1
            end
          end
        end
      end
    end

    let seg = seg + 1
  end

  * GLITCH COUNT
  * A glitch is an output edge while the enable has been low for over a period, or
  * before the first enable, or a high or low pulse under 40% of the ring period.
  let tend = time[length(time)-1]
  foreach sig 1 2 3
    if $sig = 1
      let sv = v(clkout)
      let th = vh/2
    end
    if $sig = 2
      let sv = v(ring_out)
      let th = vvco/2
    end
    if $sig = 3
      let sv = v(en)
      let th = vh/2
    end
    let bb = sv gt th
    let nn = length(bb)
    let dd = bb[1,nn-1] - bb[0,nn-2]
    let key = vector(nn-1) - 1e9*abs(dd)
    let ord = sortorder(key)
    let nedges = floor(mean(abs(dd))*(nn-1) + 0.5)
    let et = 0*vector(nedges+1)
    let es = 0*vector(nedges+1)
    let k = 0
    while k < nedges
      let i = ord[k]
      let et[k] = time[i] + (th - sv[i])*(time[i+1] - time[i])/(sv[i+1] - sv[i])
      let es[k] = dd[i]
      let k = k + 1
    end
    if $sig = 1
      let ck_t = et
      let ck_s = es
      let ck_n = nedges
    end
    if $sig = 2
      let in_t = et
      let in_s = es
      let in_n = nedges
    end
    if $sig = 3
      let en_t = et
      let en_s = es
      let en_n = nedges
    end
  end

  * ring rising edges after start-up, and the longest period
  let rise_t = 0*vector(in_n + 1)
  let rise_n = 0
  let k = 0
  while k < in_n
    if in_s[k] > 0 and in_t[k] > 0.3n
      let rise_t[rise_n] = in_t[k]
      let rise_n = rise_n + 1
    end
    let k = k + 1
  end
  if rise_n < 3
    echo "gate bench: run $run has too few ring edges"
    let failed = failed + 1
  end
  let period_max = 0
  let k = 1
  while k < rise_n
    if rise_t[k] - rise_t[k-1] > period_max
      let period_max = rise_t[k] - rise_t[k-1]
    end
    let k = k + 1
  end

  let first_enable = tend
  let k = 0
  while k < en_n
    if en_s[k] > 0
      let first_enable = en_t[k]
      break
    end
    let k = k + 1
  end

  let j = 0
  let k = 0
  while k < ck_n
    let t = ck_t[k]
    let glitch = 0
    if t > 100p and t < first_enable
      let glitch = 1
    end
    let m = 0
    while m < en_n
      if en_s[m] < 0
        let window_start = en_t[m] + period_max + 150p
        let window_end = tend
        if m + 1 < en_n
          let window_end = en_t[m+1]
        end
        if t > window_start and t < window_end
          let glitch = 1
        end
      end
      let m = m + 1
    end
    while j + 1 < rise_n
      if rise_t[j+1] > t
        break
      end
      let j = j + 1
    end
    let period_here = period_max
    if j + 1 < rise_n and rise_t[j] <= t
      let period_here = rise_t[j+1] - rise_t[j]
      if j > 0
        if rise_t[j] - rise_t[j-1] > period_here
          let period_here = rise_t[j] - rise_t[j-1]
        end
      end
    end
    if k > 0
      let ratio = (t - ck_t[k-1])/period_here
      if ratio < pulse_min
        let pulse_min = ratio
      end
      if ratio < 0.4
        let glitch = 1
      end
    end
    if $run = 1 and ck_s[k] > 0 and rise_t[j] <= t
      let delay_sum = delay_sum + t - rise_t[j]
      let delay_count = delay_count + 1
    end
    if glitch > 0
      echo "gate bench: glitch in run $run at $&t"
      if t < first_enable or $run = 0
        let glitch_startup = glitch_startup + 1
      else
        if $run = 3
          let glitch_band = glitch_band + 1
        else
          let glitch_enable = glitch_enable + 1
        end
      end
    end
    let k = k + 1
  end
  echo "gate bench: run $run ends at $&tend with $&ck_n output edges"
end

* FIGURES
if failed > 0
  echo "gate bench: $&failed checks failed, no figures"
else
  let glitch_total = glitch_enable + glitch_band + glitch_startup
  let pulse_min_pct = 100*pulse_min
  let freq_high_ghz = freq_high/1e9
  let freq_low_ghz = freq_low/1e9
  let edge_ps = edge_high*1e12
  let window_ps = window_high*1e12
  let delay_ps = 1e12*delay_sum/(delay_count + 1e-9)
  echo "glitches = $&glitch_total"
  echo "glitches_enable = $&glitch_enable"
  echo "glitches_band = $&glitch_band"
  echo "glitches_startup = $&glitch_startup"
  echo "pulse_min_pct = $&pulse_min_pct"
  echo "band_high = $&band_high"
  echo "band_low = $&band_low"
  echo "freq_high_ghz = $&freq_high_ghz"
  echo "freq_low_ghz = $&freq_low_ghz"
  echo "sample_edge_ps = $&edge_ps"
  echo "sample_window_ps = $&window_ps"
  echo "outbuf_delay_ps = $&delay_ps"
end
.endc

.end
