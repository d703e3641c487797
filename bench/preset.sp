VCTRL preset: level steps into the loop filter, level error, output resistance and off-state leakage

* VDD_CP sits at the REG1 trough, and each level is judged against its share of VDD_CP. The last
* step starts from the disabled state, as a relock does.

.param step_time=2u off_time=200n first=50n
.param t1={first} t2={first+step_time} t3={first+2*step_time} t4={first+2*step_time+off_time}
.param stop_time={t4+step_time}
.param edge={ref_edge_s/0.8}
.param rhold=1e12 vhold=0.30
.csparam t1={t1} t2={t2} t3={t3} t4={t4} stop_time={stop_time}
* R of the filter cell, for the output resistance
.csparam rfilter={6k*res_scale}

* SUPPLIES
Vdd vdd 0 {vdd}
Vcp vdd_cp 0 0.582

* BIAS
* The bias cell runs on the bench VDD and sinks IREF_PRE from the preset. Its other sinks are
* loaded by diode-connected PMOS, as their own blocks load them.
Ven en_src 0 {vdd}
Vfs fs_src 0 0
Ren en_src en {ref_ohm}
Rfs fs_src fs {ref_ohm}
Xbias vdd 0 en fs vref iref_reg1 iref_reg2 iref_cp iref_vco iref_pre bias
Nmp_reg1 iref_reg1 iref_reg1 vdd vdd pmos_lvt l=40n nfin=4
Nmp_reg2 iref_reg2 iref_reg2 vdd vdd pmos_lvt l=40n nfin=8
Nmp_cp iref_cp iref_cp vdd vdd pmos_lvt l=40n nfin=8
Nmp_vco iref_vco iref_vco vdd vdd pmos_lvt l=40n nfin=4
Cw_en en 0 {cwire*cap_scale}
Cw_fs fs 0 {cwire*cap_scale}
Cw_vref vref 0 {cwire*cap_scale}
Cw_iref_reg1 iref_reg1 0 {cwire*cap_scale}
Cw_iref_reg2 iref_reg2 0 {cwire*cap_scale}
Cw_iref_cp iref_cp 0 {cwire*cap_scale}
Cw_iref_vco iref_vco 0 {cwire*cap_scale}
Cw_iref_pre iref_pre 0 {cwire*cap_scale}

* CONTROLS
* Code 0 is the mid level, 1 the low and 2 the high, as the controller drives PRE_SEL. The
* leakage points alter the DC values.
Vpre_en pre_en_src 0 dc {vdd} pwl(0 {vdd} {t3} {vdd} {t3+edge} 0 {t4} 0 {t4+edge} {vdd})
Vsel0 sel0_src 0 dc 0 pwl(0 0 {t1} 0 {t1+edge} {vdd} {t2} {vdd} {t2+edge} 0)
Vsel1 sel1_src 0 dc 0 pwl(0 0 {t2} 0 {t2+edge} {vdd} {t3} {vdd} {t3+edge} 0)
Rpre_en pre_en_src pre_en {ref_ohm}
Rsel0 sel0_src sel0 {ref_ohm}
Rsel1 sel1_src sel1 {ref_ohm}
Cw_pre_en pre_en 0 {cwire*cap_scale}
Cw_sel0 sel0 0 {cwire*cap_scale}
Cw_sel1 sel1 0 {cwire*cap_scale}

* PRESET AND FILTER
Xpreset vdd_cp 0 pre_en sel0 sel1 iref_pre vctrl preset
Xfilter vctrl vz 0 filter
Cw_vctrl vctrl 0 {cwire*cap_scale}
Cw_vz vz 0 {cwire*cap_scale}

* LEAKAGE PROBE
* The hold source reaches VCTRL through rhold, which stays open during the transient.
Rhold vctrl hold {rhold}
Vhold hold 0 {vhold}

* The bias cell's EN inverter stopped some operating points without a first guess, as in the
* loop bench.
.nodeset v(en)={vdd} v(xbias.enb)=0 v(vref)=0.4
.options method=trap

.control
set num_threads=1
let failed = 0

* LEVEL STEPS
let reached = 0
tran 0.5n $&stop_time 0 2n
let reached = time[length(time)-1]
if reached lt stop_time - 1n
  echo "preset bench: transient stopped at $&reached s"
  quit 1
end

* SETTLING AND LEVELS
* Settling is the last time a node stands more than 1 mV from its value at the end of the step.
* The early error is VCTRL's distance from its end value 16 ns (4 reference cycles) after the
* step, when the controller's first count begins.
* Once VZ is within 5 mV, the current through R is small and VCTRL stands off its end value by
* the divider of the output resistance and R, which gives the resistance that the model takes.
linearize
let ts = time[1] - time[0]
let starts = vector(3)
let ends = vector(3)
let shares = vector(3)
let starts[0] = t1
let ends[0] = t2
let shares[0] = 1/3
let starts[1] = t2
let ends[1] = t3
let shares[1] = 2/3
let starts[2] = t4
let ends[2] = stop_time
let shares[2] = 1/2
let settle_vctrl = vector(3)
let settle_vz = vector(3)
let level_error = vector(3)
let rout = vector(3)
let early = vector(3)
let k = 0
repeat 3
  let last = floor((ends[k] - 1n)/ts)
  let vctrl_end = v(vctrl)[last]
  let vz_end = v(vz)[last]
  let inside = (time gt starts[k]) * (time lt ends[k] - 1n)
  let vctrl_out = inside * (abs(v(vctrl) - vctrl_end) gt 1m)
  let vz_out = inside * (abs(v(vz) - vz_end) gt 1m)
  let settle_vctrl[k] = (vecmax(vctrl_out * time) - starts[k])*1e9
  let settle_vz[k] = (vecmax(vz_out * time) - starts[k])*1e9
  let level_error[k] = (vctrl_end - shares[k]*v(vdd_cp)[last])*1e3
  let early[k] = abs(v(vctrl)[floor((starts[k] + 16n)/ts)] - vctrl_end)*1e3
  let late = floor(vecmax(inside * (abs(v(vz) - vz_end) gt 5m) * time)/ts) + 1
  let ratio = (v(vctrl)[late] - vctrl_end)/(v(vz)[late] - vz_end)
  let rout[k] = rfilter*ratio/(1 - ratio)/1e3
  if (ratio le 0) | (ratio ge 1)
    echo "preset bench: VCTRL does not lie between VZ and its end in step $&k"
    let failed = 1
  end
  if vecmax(vz_out) lt 1
    echo "preset bench: VZ did not move in step $&k"
    let failed = 1
  end
  if vecmax(vctrl_out * time) gt starts[k] + 0.8*(ends[k] - starts[k])
    echo "preset bench: VCTRL had not settled well before the end of step $&k"
    let failed = 1
  end
  if vecmax(vz_out * time) gt starts[k] + 0.8*(ends[k] - starts[k])
    echo "preset bench: VZ had not settled well before the end of step $&k"
    let failed = 1
  end
  let k = k + 1
end
let on_current_ua = -i(vcp)[length(time)-1]*1e6
let peak_current_ua = vecmax(-i(vcp))*1e6
set failed = "$&failed"
let value = settle_vctrl[0]
set settle_vctrl_low_ns = "$&value"
let value = settle_vctrl[1]
set settle_vctrl_high_ns = "$&value"
let value = settle_vctrl[2]
set settle_vctrl_mid_ns = "$&value"
let value = settle_vz[0]
set settle_vz_low_ns = "$&value"
let value = settle_vz[1]
set settle_vz_high_ns = "$&value"
let value = settle_vz[2]
set settle_vz_mid_ns = "$&value"
let worst = vecmax(settle_vctrl)
set settle_vctrl_ns = "$&worst"
let worst = vecmax(settle_vz)
set settle_vz_ns = "$&worst"
let value = level_error[0]
set level_error_low_mv = "$&value"
let value = level_error[1]
set level_error_high_mv = "$&value"
let value = level_error[2]
set level_error_mid_mv = "$&value"
let worst = vecmax(abs(level_error))
set level_error_mv = "$&worst"
let value = rout[0]
set rout_low_kohm = "$&value"
let value = rout[1]
set rout_high_kohm = "$&value"
let value = rout[2]
set rout_mid_kohm = "$&value"
let worst = vecmax(rout)
set rout_kohm = "$&worst"
let worst = vecmax(early)
set early_error_mv = "$&worst"
set on_current_ua = "$&on_current_ua"
set peak_current_ua = "$&peak_current_ua"

* OFF-STATE LEAKAGE
* Current that the preset puts into VCTRL when disabled, read in the hold source through 1 ohm.
* Every plot is dropped first, so a failed operating point leaves no old VCTRL to read.
alter vpre_en dc = 0
alter rhold = 1
foreach hold 15 45
  alter vhold dc = 0.$hold
  destroy all
  let done = 0
  op
  let done = length(v(vctrl))
  if done = 0
    echo "preset bench: an operating point failed"
    quit 1
  end
  let leak = i(vhold)*1e12
  set leak_0$hold = "$&leak"
  let off_current = -i(vcp)*1e9
  set off_current_na = "$&off_current"
end

* FIGURES
if $failed = 1
  echo "preset bench: a step did not settle, no figures"
  quit 1
end
echo "settle_vctrl_low_ns = $settle_vctrl_low_ns"
echo "settle_vctrl_high_ns = $settle_vctrl_high_ns"
echo "settle_vctrl_mid_ns = $settle_vctrl_mid_ns"
echo "settle_vz_low_ns = $settle_vz_low_ns"
echo "settle_vz_high_ns = $settle_vz_high_ns"
echo "settle_vz_mid_ns = $settle_vz_mid_ns"
echo "settle_vctrl_ns = $settle_vctrl_ns"
echo "settle_vz_ns = $settle_vz_ns"
echo "level_error_low_mv = $level_error_low_mv"
echo "level_error_high_mv = $level_error_high_mv"
echo "level_error_mid_mv = $level_error_mid_mv"
echo "level_error_mv = $level_error_mv"
echo "rout_low_kohm = $rout_low_kohm"
echo "rout_high_kohm = $rout_high_kohm"
echo "rout_mid_kohm = $rout_mid_kohm"
echo "rout_kohm = $rout_kohm"
echo "early_error_mv = $early_error_mv"
echo "leak_015_pa = $leak_015"
echo "leak_045_pa = $leak_045"
echo "on_current_ua = $on_current_ua"
echo "peak_current_ua = $peak_current_ua"
echo "off_current_na = $off_current_na"
.endc

.end
