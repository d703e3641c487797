coldstart bench: bias, REG2 and ring started from EN, with FS released by the controller's rule

.options method=trap klu

* SUPPLY
Vdd vdd 0 {vdd}

* LOGIC INPUTS
* Each pin is a source behind the on-resistance of the controller's output inverter that holds
* it, measured at tt with 0.7 V of gate drive (ring note, third cut): 3.6 kohm for the 2-fin PMOS
* that raises EN, 2.6 kohm for the 2-fin NMOS that pulls FS down at its release. The pins drive
* gates alone, so the resistor is all of the inverter that the blocks see. EN and FS rise at
* 1 ns, and the control section adds the fall of FS to its source while the run is paused.
Ven en_src 0 pwl(0 0 1n 0 {1n+ref_edge_s/0.8} {vdd})
Ren en_src en 3.6k ; PMOS on
Vfs fs_src 0 pwl(0 0 1n 0 {1n+ref_edge_s/0.8} {vdd})
Rfs fs_src fs 2.6k ; NMOS on at the release

* BAND 16
* 4-fin drivers, 1.3 kohm for an NMOS holding a line low and 1.8 kohm for a PMOS holding it high
Vb0 b0_src 0 0
Rb0 b0_src b0 1.3k
Vb1 b1_src 0 0
Rb1 b1_src b1 1.3k
Vb2 b2_src 0 0
Rb2 b2_src b2 1.3k
Vb3 b3_src 0 0
Rb3 b3_src b3 1.3k
Vb4 b4_src 0 {vdd}
Rb4 b4_src b4 1.8k

* PRESET
Vctl vctl_set 0 0.3
Rctl vctl_set vctrl {1k*res_scale}
Cctl vctrl 0 {1p*cap_scale}

* BLOCKS
Xbias vdd 0 en fs vref iref_reg1 iref_reg2 iref_cp iref_vco iref_pre bias
Xreg2 vdd 0 en vref iref_reg2 vreg reg2
Xring vreg 0 vctrl iref_vco fs b0 b1 b2 b3 b4 ring_out ring

* OUTBUF FRONT END
* The ring drives outbuf's input stage and level shifter, the cell that outbuf itself holds. The
* rest of outbuf, the divider's clock load and the spine stage are left out, since no figure reads
* them and their full-swing edges cost most of the run.
Xfront vdd vreg 0 ring_out clk_ls outbuf_front

* LOADS
Nl_reg1 iref_reg1 iref_reg1 vdd vdd pmos_lvt l=40n nfin=4 ; REG1 reference diode
Nl_cp iref_cp iref_cp vdd vdd pmos_lvt l=40n nfin=8 ; pump reference diode
Nl_pre iref_pre iref_pre vdd vdd pmos_lvt l=40n nfin=4 ; preset reference diode
Cw_vref vref 0 {cwire*cap_scale}
Cw_vreg vreg 0 {cwire*cap_scale}
Cw_ring ring_out 0 {cwire*cap_scale}

* A 1 Gohm shunt on every node lets the all-off operating point converge at ff and -40 C. The
* ring needs no start state here because VDD_VCO is down while EN is low.
.options rshunt=1e9

.control
set num_threads=1
save v(en) v(fs) v(ring_out) v(vreg) v(vref) v(iref_vco) v(xbias.nvco) v(xring.nf) v(xring.ng)

* CONTROLLER TIMING
let t_ref = 4e-9
let en_wave = @ven[pwl]
let t_zero = en_wave[2]
let edge = en_wave[4] - en_wave[2]
let vh = @vdd[dc]
let count_min = 17
let count_max = 106
let count_limit = 8

* RUN LENGTH
* The step ceiling is 2 ps at every corner, about 170 steps a period of band 16 at 0.30 V at the
* fastest corner. It is set by convergence, not by the period. At ff and -40 C a 4 ps ceiling
* stopped with a time step too small as the ring started, and 3 ps ran through.
let ceiling = 2e-12
let after_cycles = 200
let t_limit = t_zero + (1 + 65*count_limit + after_cycles + 2)*t_ref

* FAST SETTLE
* FS is released as the controller releases it, judged from the deck's own ring edges. EN and FS
* rise on reference edge 0. A count of the ring divided by 12 runs from edge b to edge b + 64 and
* sees the ring two edges late through the synchroniser. FS falls on the edge after the first
* count that is plausible (17 to 106) and within one of the previous plausible count, so never
* before edge 131. The run pauses at each count's last sample to judge it.
let fail = 0
let released = 0
let base = 1
let previous = 0
let have_previous = 0
let t_release = 0
let t_final = 0
let k = 0
let t_sample = t_zero + (base + 62)*t_ref
stop when time = $&t_sample
tran 1p $&t_limit 0 $&ceiling
while k lt count_limit
  let n = length(time)
  let t_now = time[n - 1]
  if t_now lt t_sample - 1e-13
    let fail = 1
    echo coldstart run stopped early at $&t_now s
    break
  end

  let half = v(vreg)[n - 1]/2
  let hi = v(ring_out) gt half
  let last = n - 1
  let before = n - 2
  let rising = (hi[1,last] - hi[0,before]) gt 0.5
  let t_rising = time[1,last]
  let t_from = t_zero + (base - 2)*t_ref
  let edges_end = floor(mean(rising)*length(rising) + 0.5)
  let edges_from = floor(mean(rising*(t_rising le t_from))*length(rising) + 0.5)
  let count = floor(edges_end/12) - floor(edges_from/12)
  let plausible = (count ge count_min)*(count le count_max)
  echo short count $&k from edge $&base counts $&count

  if plausible*have_previous*(abs(count - previous) le 1) gt 0.5
    let released = 1
    let t_release = t_zero + (base + 65)*t_ref
    let t_release_end = t_release + edge
    let t_raised = t_zero + edge
    alter @vfs[pwl] = [ 0 0 $&t_zero 0 $&t_raised $&vh $&t_release $&vh $&t_release_end 0 ]
    let t_final = t_release + after_cycles*t_ref
    stop when time = $&t_final
    resume
    break
  end

  let previous = count
  let have_previous = plausible
  let base = base + 65
  let t_sample = t_zero + (base + 62)*t_ref
  stop when time = $&t_sample
  resume
  let k = k + 1
end
if fail eq 0 and released eq 0
  let fail = 1
  echo coldstart: FS still held after $&count_limit short counts
end

let n = length(time)
let t_end = time[n - 1]
if fail eq 0 and t_end lt t_final - 1e-13
  let fail = 1
  echo coldstart run stopped early at $&t_end s
end

* EVENTS
* Slices take their bounds as vectors. A bound written with $& keeps six digits, so past a
* million points it is rounded beyond the vector's end.
if fail eq 0
  let vmid = v(en)[n - 1]/2
  let half = v(vreg)[n - 1]/2
  let t_en = -1
  let t_fs = -1
  meas tran t_en when v(en)=$&vmid rise=1
  meas tran t_fs when v(fs)=$&vmid fall=1
  if t_en le 0 or t_fs le t_en
    let fail = 1
    echo coldstart: EN or FS edge not found
  end
  let hi = v(ring_out) gt half
  let last = n - 1
  let before = n - 2
  let step_up = hi[1,last] - hi[0,before]
  let rises = mean(step_up gt 0.5)*length(step_up)
  let windows = floor((rises - 2)/64)
  if windows lt 8
    let fail = 1
    echo coldstart: only $&rises ring edges, no frequency figures
  end
end

* WINDOWED FREQUENCY
* Windows are 64 ring periods each, and a window is dated by its last edge. meas keeps six
* digits of its result, so an edge time past 1 us is rounded to 1 ps, which is 0.005% of a
* window. Each window's length is therefore measured by itself, as a difference.
if fail eq 0
  let t_edge = vector(windows + 1)
  let f_win = vector(windows)
  let k = 0
  while k le windows
    let count = 1 + 64*k
    let t_k = -1
    meas tran t_k when v(ring_out)=$&half rise=$&count
    if t_k le 0
      let fail = 1
      echo coldstart: edge $&count not found
      break
    end
    let t_edge[k] = t_k
    if k lt windows
      let count_end = count + 64
      let window_s = -1
      meas tran window_s trig v(ring_out) val=$&half rise=$&count targ v(ring_out) val=$&half rise=$&count_end
      if window_s le 0
        let fail = 1
        echo coldstart: window $&k not measured
        break
      end
      let f_win[k] = 64/window_s
    end
    let k = k + 1
  end
end

if fail eq 0
* SETTLED VALUE
* The last fifth of the windows sets the reference. It counts as settled only if its two
* halves agree within 0.02% and every window in it is inside the 0.1% band.
  let tail_from = floor(windows*0.8)
  let tail_mid = floor(windows*0.9)
  let sum_a = 0
  let sum_b = 0
  let k = tail_from
  while k lt windows
    if k lt tail_mid
      let sum_a = sum_a + f_win[k]
    else
      let sum_b = sum_b + f_win[k]
    end
    let k = k + 1
  end
  let f_a = sum_a/(tail_mid - tail_from)
  let f_b = sum_b/(windows - tail_mid)
  let f_set = (sum_a + sum_b)/(windows - tail_from)
  let drift_pct = 100*(f_b - f_a)/f_set

  let last_out = -1
  let k = 0
  while k lt windows
    if abs(f_win[k]/f_set - 1) gt 1e-3
      let last_out = k
    end
    let k = k + 1
  end
  let settled = 1
  if abs(drift_pct) gt 0.02
    let settled = 0
  end
  if last_out ge tail_from
    let settled = 0
  end

* FREQUENCY AT FS RELEASE
  let at_fs = -1
  let k = 0
  while k lt windows
    if t_edge[k] le t_fs and t_edge[k+1] gt t_fs
      let at_fs = k
    end
    let k = k + 1
  end

* FIGURES
  let ring_start_ns = (t_edge[0] - t_en)*1e9
  let tail_drift_pct = drift_pct
  let run_ns = t_end*1e9
  let fs_at_ns = (t_fs - t_en)*1e9
  echo ring_start_ns = $&ring_start_ns
  echo tail_drift_pct = $&tail_drift_pct
  echo run_ns = $&run_ns
  echo fs_at_ns = $&fs_at_ns
  if settled eq 1
    let f_settled_ghz = f_set/1e9
    let settle_ns = (t_edge[last_out + 1] - t_en)*1e9
    echo f_settled_ghz = $&f_settled_ghz
    echo settle_ns = $&settle_ns
    if at_fs ge 0
      let fs_release_error_pct = 100*(f_win[at_fs]/f_set - 1)
      echo fs_release_error_pct = $&fs_release_error_pct
    else
      echo coldstart: the ring had not run a whole window when FS fell
    end
  else
    let f_tail_ghz = f_set/1e9
    echo f_tail_ghz = $&f_tail_ghz
    echo coldstart: the run is too short for a settled frequency, no settle figures
  end

* FILTERED LINES
  let vref_end_v = v(vref)[n - 1]
  let vreg_end_v = v(vreg)[n - 1]
  echo vref_end_v = $&vref_end_v
  echo vreg_end_v = $&vreg_end_v

* BIAS LINES
* The ring's NF line and the IREF_VCO line with its sink gate, just before FS falls and at the end.
  let nf_release_v = -1
  let ng_release_v = -1
  let iref_vco_release_v = -1
  let nvco_release_v = -1
  let t_before = t_fs - edge
  meas tran nf_release_v find v(xring.nf) at=$&t_before
  meas tran ng_release_v find v(xring.ng) at=$&t_before
  meas tran iref_vco_release_v find v(iref_vco) at=$&t_before
  meas tran nvco_release_v find v(xbias.nvco) at=$&t_before
  if nf_release_v lt 0 or ng_release_v lt 0 or iref_vco_release_v lt 0 or nvco_release_v lt 0
    echo coldstart: a bias line was not found at FS release
  else
    echo nf_release_v = $&nf_release_v
    echo ng_release_v = $&ng_release_v
    echo iref_vco_release_v = $&iref_vco_release_v
    echo nvco_release_v = $&nvco_release_v
  end
  let nf_end_v = v(xring.nf)[n - 1]
  let ng_end_v = v(xring.ng)[n - 1]
  let iref_vco_end_v = v(iref_vco)[n - 1]
  let nvco_end_v = v(xbias.nvco)[n - 1]
  echo nf_end_v = $&nf_end_v
  echo ng_end_v = $&ng_end_v
  echo iref_vco_end_v = $&iref_vco_end_v
  echo nvco_end_v = $&nvco_end_v

* WINDOW LOG
  let k = 0
  while k lt windows
    let t_ns = (t_edge[k+1] - t_en)*1e9
    let err_pct = 100*(f_win[k]/f_set - 1)
    echo window $&k ends $&t_ns ns error $&err_pct pct
    let k = k + 1
  end
end
.endc
.end
