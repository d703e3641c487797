# Cold start

## Bench

Bench coldstart starts bias, REG2 and the ring from EN on transistors, with the ring loaded by
outbuf's input stage and level shifter (the cell outbuf_front), as in the vco bench. The runs
below were made with a copy of those four devices in the deck, which the cell has since replaced
with the same devices and loads; the deck's operating point at ss 125 C was checked after the
change, and no whole run has been made with the cell. BAND is held at 16, and VCTRL is held
at 0.30 V by a bench source through 1 kohm, standing for the preset. Every control pin is a source
with 50 ps edges behind the on-resistance of the controller's inverter that holds it (3.6 kohm for
EN, 2.6 kohm for FS at its release, 1.3 and 1.8 kohm for the band lines). The matrix is solved with
KLU and the step ceiling is 2 ps at every corner.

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

Bench coldstart at four corners on the ring with its centre replica, `signoff sim bench/blocks.toml
coldstart --corner C --at temp=T --out build/cs_C_T`. The ss 125 C and ff -40 C runs are on commit
ead2bbb, whose edge times past 1 us are rounded to 1 ps (about 0.004% of a window). The ss -40 C and
ff 125 C runs are on commit 774ee3d, which measures each window's length as a difference. Every run
passed `signoff sim`. No run met the deck's settled test (tail halves within 0.02%), so the deck
printed no settle figures, and the errors below are against the mean of the last fifth of the
windows. Times are counted from EN. CPU is user and system at a load average of 5 to 7 on 8 cores.

| corner, temperature | ss 125 C | ff -40 C | ss -40 C | ff 125 C |
|---|---|---|---|---|
| ring start (ns) | 115.5 | 63.8 | 160.4 | 41.9 |
| short counts | 4, 5, 24, 47, 52, 53 | 6, 42, 64, 64 | 2, 6, 8, 34, 50, 51 | 7, 56, 66, 65 |
| FS release (ns) | 1564 | 1044 | 1564 | 1044 |
| last window outside 0.1% of the tail mean (ns) | 1341 | 850 | 1792 | 1260 |
| error at FS release against the tail mean (%) | +0.008 | +0.041 | +0.217 | -0.185 |
| tail mean (GHz) | 2.4481 | 2.9855 | 2.3841 | 3.0723 |
| tail drift (%) | 0.021 | -0.033 | -0.027 | 0.024 |
| run length (us) | 2.365 | 1.845 | 2.365 | 1.845 |
| CPU (s) | 2010 | 1671 | 1941 | 1616 |

The ring is within 0.1% of its tail mean before FS falls at ss 125 C and ff -40 C, but not at
ss -40 C (+0.22%) or ff 125 C (-0.18%). Every tail still moves by 0.02 to 0.03%, so the settled
frequency is not known to 0.1% from these runs. The tt 25 C run was stopped before it finished and
has no figure.

The ring now starts far more slowly than before the centre replica. At ss it runs below 15% of its
final frequency until about 550 ns (125 C) and holds FS for six counts instead of four, so FS falls
at 1564 ns. The lines have not been probed over time on this ring. A likely cause is the centre
share's filter capacitor (4 pF), which FS connects to the IREF pin, so the bias cell's 5 uA must
charge it as well as the reference mirror's gates.

## Model

The model's cold start (dalrail/coldstart.py) follows the sequencer edge by edge at N = 12 with
two synchroniser stages, and then places the band search and both gain counts of every N on the
same drift. The drift is one decaying term from FS release, held at its release value while FS is
high. Its time constant is the slower of two poles fitted to the IREF_VCO line's transfer, which
passes the bias cell's oscillator sink filter and the ring's NF filter. The g error adds the drift
between the two gain counts to one count of quantisation, against the 2% of the g estimate.

The model bench runs the cold start at every corner, after the supply characterisation, on the
IREF_VCO line transfer and the band table that it has just measured. It prints these figures:

| figure | meaning |
|---|---|
| model.coldstart_refused | 1 when the start-up times out to CAL_FAIL |
| model.coldstart_fs_release_us | FS release after EN |
| model.coldstart_cal_us | start of calibration after EN |
| model.coldstart_error_pct | ring error when calibration starts |
| model.coldstart_g_drift_pct | largest g error from the drift alone |
| model.coldstart_g_error_pct | worst g error, drift and quantisation |
| model.coldstart_g_error_n | N of the worst g error |
| model.coldstart_band_changes | N whose band differs from the search on a settled ring |
| model.coldstart_within_budget | 1 when nothing is refused or changed and the g error is within 2% |

The ring's start and its error at release are taken from bench coldstart at ss 125 C. Its short
counts (6, 37, 54, 55) are those of a ring at full speed from 340 ns after EN, and the ring was
0.075% low at release, which the model takes as -0.1%. At ff the model therefore releases FS one
count later than the ff run did, which delays calibration by 260 ns and errs on the safe side.

Bench model at each corner through `signoff sim` on commit 4e987a8 (folders build/mine/model_tt,
model_ss and model_ff). The cold start adds less than 0.1 s to the bench's CPU.

| corner | line poles (us) | FS release (us) | calibration start (us) | error then (%) | worst g error (%) | band changes | bench CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | 2.276, 2.028 | 1.044 | 14.544 | -0.0003 | 0.871 (N 12) | 0 | 250 |
| ss | 3.330, 2.886 | 1.044 | 14.544 | -0.0017 | 0.972 (N 12) | 0 | 186 |
| ff | 1.388, 1.337 | 1.044 | 14.544 | 0.0000 | 0.835 (N 12) | 0 | 262 |

The model releases FS at the same edge as the ss run (edge 261). With the ring this close to its
frequency at release, the drift between the two gain counts is at most 0.003%, so the g error is
one count of quantisation at every corner, well within the 2% of the g estimate. The earlier
model figures assumed a -5% error at a release after three counts and gave a worst g error of
0.97% at ss and calibration from 14.3 to 26.6 us.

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

## Not run

- tt 25 C, started and stopped unfinished.
- A run long enough for the settled test at any corner. The tails still move by 0.02 to 0.03%.
- The model's inputs are those of the ring before the centre replica (ring start 340 ns, -0.1% at
  release). On this ring the ss 125 C counts match a ring at full speed from about 800 ns, and the
  model bench was not run with that start.
