# Cold start

## Bench

Bench coldstart starts bias, REG2 and the ring from EN on transistors, with the ring loaded by
outbuf's input stage and level shifter (the cell outbuf_front), as in the vco bench. BAND is
held at 16, and VCTRL is held at 0.30 V by a bench source through 1 kohm, standing for the preset.
Every control pin is a source with 50 ps edges behind the on-resistance of the controller's
inverter that holds it (3.6 kohm for EN, 2.6 kohm for FS at its release, 1.3 and 1.8 kohm for the
band lines). The matrix is solved with KLU and the step ceiling is 2 ps at every corner.

FS is released as the controller releases it, and the deck judges the release from its own ring
edges:

- At t = 0 the supplies are up and EN is low. EN and FS rise at 1 ns, which is reference edge 0.
- A short count of the ring divided by 12 runs over 64 reference cycles, from edge b to edge
  b + 64, and sees the ring two edges late, as the synchroniser does. The next count starts on
  edge b + 65.
- FS falls on the edge after the first count that lies within 17 to 106 and within one count of
  the previous plausible count. The earliest release is edge 131 (524 ns).
- The run pauses at the last sample of each count, counts the ring's rising edges so far and, on
  agreement, adds the fall of FS to its source before it resumes. The deck gives up after 8 short
  counts with FS still high.
- After the release the run goes on for 200 reference cycles.

The operating point with EN low converges without a start state, since VDD_VCO is down and the
ring draws nothing. A 1 Gohm shunt on every node (rshunt) is needed at ff and -40 C.

The frequency is taken from the ring output's rising edges at half of VDD_VCO, averaged over
windows of 64 periods, and each window is dated by its last edge. The settled value is the mean of
the last fifth of the windows. It counts as settled only if the two halves of that tail agree
within 0.02% and every window in it lies within 0.1%. The settling time is the end of the last
window outside 0.1%, counted from EN. The error at FS release is that of the window in which FS
falls. The deck also prints the ring's NF line, the IREF_VCO line and the gate of the bias cell's
IREF_VCO sink (nvco), just before FS falls and at the end.

## Results

Bench coldstart at tt 25 C and at ss and ff at both temperature ends, `signoff sim
bench/blocks.toml coldstart --corner C --at temp=T --out build/cs_C_T`, on commit 2e65ed0 (the
deck with the cell outbuf_front). Every run passed `signoff sim`. Times are counted from EN, and
errors are against the mean of the last fifth of the windows. Only the tt run met the deck's
settled test (tail halves within 0.02%). CPU is user and system at a load average of 3 to 9 on
8 cores.

| corner, temperature | tt 25 C | ss 125 C | ss -40 C | ff -40 C | ff 125 C |
|---|---|---|---|---|---|
| ring start (ns) | 94.2 | 115.5 | 160.4 | 63.8 | 41.9 |
| short counts | 5, 10, 50, 59, 59 | 4, 5, 24, 47, 52, 53 | 2, 6, 8, 34, 50, 51 | 6, 42, 64, 64 | 7, 56, 66, 65 |
| FS release (ns) | 1304 | 1564 | 1564 | 1044 | 1044 |
| last window outside 0.1% of the tail mean (ns) | 1115 | 1341 | 1792 | 850 | 1260 |
| error at FS release against the tail mean (%) | -0.011 | +0.005 | +0.217 | +0.041 | -0.185 |
| tail mean (GHz) | 2.7374 | 2.4481 | 2.3841 | 2.9855 | 3.0723 |
| tail drift (%) | 0.004 | 0.021 | -0.027 | -0.034 | 0.024 |
| run length (us) | 2.105 | 2.365 | 2.365 | 1.845 | 1.845 |
| CPU (s) | 1834 | 2361 | 1964 | 1986 | 1582 |

The ss and ff runs give the figures of the earlier runs with a copy of the cell's devices in the
deck (commits ead2bbb and 774ee3d), to the digits that those printed, so the cell changed nothing
here. At tt the ring overshoots to +0.23% near 930 ns, is within 0.1% from 1115 ns, and FS falls
at 1304 ns. The ring is within 0.1% of its tail mean when FS falls at tt, ss 125 C and ff -40 C,
but not at ss -40 C (+0.22%) or ff 125 C (-0.18%). The tails still move by 0.02 to 0.03% at ss
and ff, so the final frequency is not known to 0.1% from the runs alone. The model below fits it.

## Calibration after FS

The deck's test, the ring within 0.1% of its tail mean before FS falls, comes from the first
review of the plan (design review, DR-3). There a 150 kHz line filter outlasted a 64-cycle
start-up wait, so the search ran on a ring far from its frequency, and the review asked for the
time to 0.1% of the settled frequency. The controller that the second review led to (R2-1) does
not calibrate when FS falls. It waits SETTLE_WAIT (1325 cycles) and then repeats 1024-cycle counts
until two agree within one count, so calibration starts 3375 cycles (13.5 us) after FS at the
earliest. That is 4.0 time constants of the slower IREF_VCO line pole at ss and 9.5 at ff. What
calibration needs is a ring that is then close to its frequency against one count of the band
search (1/64) and against the 2% of the g estimate, with a drift between the two gain counts that
is small against the same 2%.

The model's cold start on each run (below) answers this. Calibration starts with the ring within
0.011% of its final frequency at every corner and temperature end, the search picks the bands that
it picks on a settled ring, the worst g error is 0.95%, almost all of it the counts' own
quantisation, and LOCK follows at N = 12. The misses at ss -40 C and ff 125 C are therefore no
misses of the cold start, and the deck's 0.1% test is not a criterion of the design. No circuit
change was tried.

The margin is large. On the ss band table, a drift of 5, 10 or 15% at FS release on the slower line
pole (the model's `--amplitude` option, ring at speed from 900 ns) leaves at most 0.026% at the
start of calibration, because the 1024-cycle counts must agree within one count first, so a
larger error only delays calibration (by up to 8.2 us).

## Model

The model's cold start (dalrail/coldstart.py) follows the sequencer edge by edge at N = 12 with
two synchroniser stages, the same count rule for FS and the same SETTLE_WAIT and long counts as
the RTL. Its inputs from a coldstart run are these:

- The ring's start. The ring's cycles while FS is high are read from the window log (one point
  every 64 cycles from the first edge) and interpolated, so the model counts what the deck counted.
- The drift after FS release, F (1 + a exp(-t / tau) + b exp(-t / pole)). The slow term stands for
  the IREF_VCO line that FS leaves off its final value and settles on the slower pole of the line
  transfer, which the model bench measures. The fast term's tau is searched on a grid from 20 ns to
  a third of the pole, and F, a and b are solved by least squares at each tau.

It then places the band search and both gain counts of every N on that drift (band changes and g
error, against the 2% of the g estimate), runs the calibration of every N and the relock at
N = 12 that follows it on the model's cycle-step loop, with the drift as its settling term, and
counts LOCK as the controller does (64 cycles of LDW). The loop takes the filter, pump table,
preset resistance, static offset and LDW window that the model bench prints at the corner.

| figure | meaning |
|---|---|
| coldstart_C_refused | 1 when the start-up times out to CAL_FAIL |
| coldstart_C_fs_release_us | FS release after EN |
| coldstart_C_cal_us | start of calibration after EN |
| coldstart_C_error_pct | ring error when calibration starts |
| coldstart_C_g_drift_pct | largest g error from the drift alone |
| coldstart_C_g_error_pct | worst g error, drift and quantisation |
| coldstart_C_g_error_n | N of the worst g error |
| coldstart_C_band_changes | N whose band differs from the search on a settled ring |
| coldstart_C_within_budget | 1 when nothing is refused or changed and the g error is within 2% |
| coldstart_C_table_step | largest move of a band or trim in the cycle-step calibration from that on a settled ring |
| coldstart_C_locked | 1 when LOCK came after the relock at N = 12 |
| coldstart_C_lock_us | LOCK after EN |

A table step of one can come from the counts' phase alone. A count that lies on a boundary turns
on a shift of the ring's phase of far less than a cycle, and at ss 125 C a constant error of
10 ppm moves three entries of the settled table by one step.

Runs on commit 9c4a2b8, each about 1.9 CPU s, in build/coldstart_model/C.txt with its command in
C.cmd: `python -m dalrail.coldstart C --model-log M/command.log --supply-ac
M/supply/supply/core/core_ac_iref.txt --window-log W/run.log`. M is the model bench's folder of
the same corner (`signoff sim signoff/dalrail.toml model --corner C --out build/model_C`, 193, 194
and 215 CPU s at tt, ss and ff, with the bench and cells of 2e65ed0) and W the coldstart run above. The model bench runs at the corner's
own temperature, so the ss -40 C point takes its band table and loop from a model bench run at
ss -40 C (build/model_ss_-40, 190 CPU s) and its line poles from ss 125 C, because that run stops
before its supply transfers (simulation failures). The ff 125 C point takes everything from ff
-40 C, because the model bench at ff 125 C did not finish in 30 minutes.

| corner, temperature | tt 25 C | ss 125 C | ss -40 C | ff -40 C | ff 125 C |
|---|---|---|---|---|---|
| slower line pole (us) | 2.282 | 3.341 | 3.341 | 1.425 | 1.425 |
| fast term at FS release (%, ns) | +0.025, 52 | +0.114, 225 | +0.137, 217 | -0.422, 475 | -0.237, 475 |
| slow term at FS release (%) | -0.120 | -0.600 | +0.530 | +0.944 | -0.064 |
| fit residual (ppm rms) | 13.6 | 1.7 | 2.5 | 26.1 | 21.9 |
| model's short counts | 5, 10, 50, 58, 59 | 3, 6, 23, 47, 52, 53 | 2, 6, 9, 34, 50, 51 | 6, 41, 64, 64 | 8, 56, 66, 65 |
| FS release, model and deck (edge) | 326, 326 | 391, 391 | 391, 391 | 261, 261 | 261, 261 |
| calibration start (us) | 14.804 | 15.064 | 15.064 | 14.544 | 14.544 |
| error then (%) | -0.0003 | -0.0106 | +0.0093 | +0.0001 | 0.0000 |
| worst g error (%, N) | 0.898, 12 | 0.952, 12 | 0.950, 12 | 0.887, 12 | 0.887, 12 |
| band changes, table step | 0, 0 | 0, 1 | 0, 0 | 0, 0 | 0, 0 |
| LOCK (us), band, VCTRL (V) | 87.424, 19, 0.314 | 87.720, 24, 0.282 | 87.456, 25, 0.307 | 87.104, 16, 0.310 | 87.104, 16, 0.310 |

The model releases FS on the deck's edge at every point. The slow terms are extrapolations from
0.8 us of run on the line's pole. Run again with that pole doubled (`--slow-pole-us`), the slow
terms grow to -1.05% at ss 125 C and +0.94% at ss -40 C, calibration starts within 0.14%, the
worst g error is 1.03%, no band changes and every point locks. At ss 125 C the relock search at
N = 12 lands on the band above the table's (a tie of the neighbour count), and the loop locks there.

The model bench's own cold start now takes the present ring. At each corner's own temperature
it uses the slow term of the table above at FS release (-0.12% at tt, -0.60% at ss, +0.94% at ff)
and a ring at full speed from 540, 790 and 290 ns after EN. Each start is about the earliest
from which a ring at full speed releases FS on the deck's edge (326, 391 and 261), since the
64-cycle windows end about 64 edges apart and both counts before the release must be at speed.
Before, it took the ring before the centre replica (at speed from 340 ns, -0.1% at release).
The model bench on commit 63e2fa8 with these inputs (`signoff sim signoff/dalrail.toml model
--corner C`, /work/runs/model_C, 254, 275 and 294 CPU s at tt, ss and ff) gives:

| corner | FS release (us) | calibration start (us) | error then (%) | worst g error (%) | band changes |
|---|---|---|---|---|---|
| tt 25 C | 1.304 | 14.804 | -0.0003 | 0.898 | 0 |
| ss 125 C | 1.564 | 15.064 | -0.0105 | 0.952 | 0 |
| ff -40 C | 1.044 | 14.544 | +0.0001 | 0.887 | 0 |

FS falls on the deck's edge at each corner, and the other figures of the model bench did not move.

## Why the ring ran at 0.54 GHz

The earlier bench released FS 128 ns after EN, the 32 reference cycles of the architecture's
start-up, and the ss 125 C run then gave 0.54 GHz at band 16 and 1.5 us, still climbing. A run of
a copy of that deck, stopped at 400 ns, printed the lines (ss 125 C, 565 CPU s, not committed).
Times are from t = 0, with EN at 1 ns.

| time (ns) | VDD_VCO (V) | bias unit sink gate (V) | nvco (V) | IREF_VCO (V) | NG (V) | NF (V) |
|---|---|---|---|---|---|---|
| 50 | 0.078 | 0.008 | 0.006 | 0.067 | 0.049 | 0.049 |
| 100 | 0.132 | 0.122 | 0.113 | 0.057 | 0.050 | 0.049 |
| 120 | 0.356 | 0.167 | 0.158 | 0.226 | 0.056 | 0.050 |
| 128 | 0.500 | 0.182 | 0.174 | 0.352 | 0.062 | 0.052 |
| 135 | 0.555 | 0.251 | 0.176 | 0.404 | 0.190 | 0.053 |
| 200 | 0.557 | 0.251 | 0.177 | 0.405 | 0.192 | 0.056 |
| 399 | 0.556 | 0.251 | 0.182 | 0.399 | 0.197 | 0.065 |
| final (vco bench) | 0.551 | 0.251 | 0.251 | 0.309 | 0.275 | 0.275 |

At ss 125 C the bias core and REG2 are barely up when the 128 ns window ends. The bias cell's 10 uA
unit current charges the 3.6 pF of the oscillator sink filter through the FS switch, and the ring's
33 uA copy has no current until VDD_VCO and IREF_VCO are up. When FS falls, nvco is left 75 mV low
behind 900 kohm, the starved IREF_VCO sink lets the IREF_VCO line float up to 0.40 V, and the copy
into NG falls to a few microamperes. NF then charges from 0.05 V through Rf towards the low NG, and
both lines recover with time constants near 3 us. Meanwhile the control leg (NV) is already at its
final 0.279 V, so the ring runs mostly on it.

No cell is at fault. Every filtered line has its FS switch, and each reaches its final value
within the FS time that the controller gives. The fix is in the bench, which now holds FS as the
controller does. Note that a controller releasing FS after a fixed 32 cycles would leave the ring
this slow for microseconds at ss 125 C.

## Simulation failures

The transient stops with a time step too small (1e-23 s, reported on a quiet node such as EN) as
the ring starts. With the controller's drivers as inverters and the whole of outbuf, it needed a
1.5 ps ceiling at ss and 1 ps at ff. With the pins as sources behind resistors, outbuf cut to its
front end and KLU, the first 200 ns ran through at 3 ps at ss 125 C and ff -40 C (97 and 103 CPU s,
about 0.5 CPU s a simulated ns), while 4 ps and 6 ps stopped at ff -40 C at 67 and 70 ns. The bench
takes 2 ps, which costs 0.85 to 0.9 CPU s a simulated ns against 1.7 (ss) and 2.6 (ff) before.

Other failures met with the present deck:

- The first pause of every run is reported as "Too many iterations without convergence" instead
  of "pause requested". The run had reached the pause time and resumed normally, so the message
  appears to be left over from an earlier step cut.
- A slice bound written as `$&last` is printed with six digits, so once a run holds more than a
  million points the bound is rounded past the vector's end and ngspice warns. The ss run (1.12
  million points) hit this in its edge count and `signoff sim` voided it. The count only sets the
  number of windows, so the figures are not changed, but the deck now gives slice bounds as
  vectors. The ss runs above held about 1.18 million points and ran through without it.
- meas keeps six digits of its result, so an edge time past 1 us is rounded to 1 ps. The deck now
  measures each window's length as a difference (checked on a behavioural stand-in with a known
  frequency ramp, not committed).
- The first ss and ff runs with the controller's rule stopped at the bench's default 30 minutes,
  before `minutes` was set in the block benches' configuration.

The model bench away from its corners' own temperatures, run for the inputs above:

- At ss -40 C it stops in the noise characterisation, whose core deck ends with a time step too
  small, after it has printed the band table, the loop and the relock. The supply transfers come
  after the noise run, so the line poles of ss 125 C stand in. The cause was not looked into.
- At ff 125 C the preset deck stops with a time step too small, the bench runs again with its
  rescue (1e12 ohm shunt and a 2 ps step on every sweep), and the bench had not finished after
  30 minutes (1794 CPU s), in its band sweeps. Everything of ff -40 C stands in.

## Not run

- A run long enough for the deck's settled test at ss and ff. The slow terms are fitted on the
  line's pole instead, and a doubled pole shows how far they can move.
- The model bench at ss -40 C and ff 125 C to its end (simulation failures).
- The model bench's own cold start with the present ring's start, since its inputs are set in the
  bench's script.
