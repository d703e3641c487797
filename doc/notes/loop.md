# Whole loop

## Method

We closed the loop first on behavioural blocks in ngspice: an oscillator that integrates its excess
phase, a counting divider (XSPICE d_fdiv) and a tri-state PFD with a 60 ps reset delay driving an
ideal pump. These are kept under bench/behavioural. They fixed the deck and the lock measurement
before any transistor existed, and they still give a fast check of the bench's arithmetic against
the phase-domain model.

The loop bench measures everything it needs at its own corner, with no figure typed per corner and
none taken from another bench:

| step | runs | gives |
|---|---|---|
| band | bias, REG2, ring, outbuf, divider at fixed VCTRL; binary search at 0.30 V, the neighbour, then 0.20 and 0.40 V | band, its three frequencies, gain, TRIM, the VCTRL for 3.0 GHz |
| pump current | bias, REG1 and pump at that VCTRL, UP or DN held on by an inverter on VDD_CP; the operating point, then 200 ps to show that nothing moves | Icp (mean of UP and DN) at the chosen TRIM |
| static offset | bias, REG1, PFD and pump, VCTRL held, REF and FB through equal buffers at -20, -10 and 0 ps; charge over the second comparison | the phase error at zero net charge and the detector gain there |
| divider phase | the whole loop with the PFD off and REF running | the FB edge to compare and the reference buffer's delay |
| lock | the whole loop with VCTRL held by the preset at 0.30 V and C1 at 0.30 V (tt) or at the band's lock voltage (ss, ff), the controller's RTL on its logic pins, the first compared FB edge 100 ps ahead of REF; run in chunks and pieces by the stop rule below | lock, offset, spur, power, trajectory, LOCK and the output edges before it |

The phase error in the static offset runs is taken as in the loop, FB minus REF at half VDD on the
PFD's inputs, so the predicted offset is directly comparable with the loop's.

## Settling and run length

The loop is settled when the least-squares trend of FB - REF over the last 16 reference cycles is
flat and the level of that fit lies within 5 ps of the predicted static offset. Flat means under
0.1 ps a cycle, or under the trend that the window's own scatter can make by chance at a false
alarm rate of 1e-3, whichever is larger. The scatter is taken from the most curved half of what
the fit leaves, so white edge noise shows up there in full and a start-up transient hardly at all.
With 1 ps rms of white reference noise the bound is 0.27 ps a cycle in 16 cycles, and a window of
that noise alone no longer fails one time in 20. Where a supply tone of known period moves the
phase, the fit carries that tone too. A 16-cycle window cannot hold a 10 MHz tone (25 cycles), so a
run with such a tone must be judged over a window of at least one tone period, and the measurement
refuses a shorter one. Lock also needs the offsets within 15 ps of each other, the output within
500 ppm of 3.0 GHz, and LDW high at every one of those cycles. The spur is taken from the same
window. LDW's threshold is half the supply that it swings to, chosen as whichever of VDD_CP and VDD
lies nearer its highest level, so it holds with the detector's own output and with a stage that
lifts LDW to VDD. The lock time is counted from the first compared edge to the start of the first
window from which every later window is settled.

The run stops as soon as it can be judged. The model's cycle-step mode, fed with the band's three
frequencies, the measured Icp, the filter at the corner's scales and the predicted static offset,
and started as the transistor loop starts, gives the count of cycles after the first compared edge
at which the run can be judged: the later of its settling (a whole window settled) and the
controller's lock. For the lock it takes the first cycle after which the model's LDW stays high,
then the controller's 64 LDW cycles and its synchroniser (67 cycles, as the transistor runs show),
CLK_EN 2 cycles after LOCK, and a window with both high. The lock run is made up to that count in
chunks of 32 cycles, each continued from the node voltages at the end of the one before (`wrnodev`,
read back as .ic) and the controller's saved state, so that a stop in ngspice costs one chunk
again rather than the whole run. After each chunk the bench judges the last window, and if it is
settled with LOCK and CLK_EN high over it the run ends there. Past the model's count, pieces of 8
cycles follow until it is, or until 1300 ns, where the bench says that the run reached its limit
unjudged. Every run stops about a quarter period before a REF edge, where REF is low, so the
continued run starts its reference source cleanly. A 24 ns run at tt continued from 12 ns gave FB
edges within 0.05 ps of one straight run, and a lock run at tt stopped at 103 ns and continued to
231 ns shows no step in FB - REF at the join.

The loop starts from the preset with a 100 ps phase error. At tt C1 starts at the preset cell's own
level (0.30 V), so that acquisition from the preset is shown on transistors. At ss and ff C1 starts
at the lock voltage that the band runs give, and the run is a phase step alone, which settles in
fewer cycles. At every corner the preset holds VCTRL at its level until the controller enables the
detector.

## Model against schematic

The bench runs the model from the transistor loop's own first error and its own VCTRL and C1 at
the first compared edge, at the same REF edges, over the whole run. By that edge VCTRL has moved
from the preset's level towards C1 for one reference period, which a model started at the preset's
level misses. The state is read 20 ps before the earlier of the two first compared edges, since by
the later one the pump's first pulse has already moved VCTRL. At ff, with FB 105 ps early, VCTRL
had dropped 5.9 mV by the REF edge, and a model started there gave a step_error_pct of 13.7 against
5.8 from the state before the pulse (the ff run of commit 54f6655, the model run again on its own
trajectory). The figure step_error_pct is the largest difference of the two FB - REF
trajectories as a share of the 100 ps step. The model's static offset is the charge at zero error
over Icp, so the bench hands it the measured offset with its sign turned. Both trajectories are
kept in the run folder as trajectory.txt:

| column | contents |
|---|---|
| cycle | REF edge count from the first compared edge |
| time_ns | time of that REF edge at the detector (ns) |
| transistor_ps | FB - REF of the transistor loop (ps) |
| model_ps | FB - REF of the cycle-step model (ps) |

## Results

The whole sign-off run on a clean clone of commit 8813af8 is the first with the stop rule in
chunks and pieces, the start at the lock voltage at ss and ff, the static pins through bridges and
resistors, and the model started from the filter state before the first pump pulse. Its loop bench
gave:

| corner | band | TRIM | Icp (uA) | static offset predicted (ps) | measured (ps) | trend (ps a cycle) | spread (ps) | frequency (ppm) | spur (dBc) | power (mW) | step_error_pct | lock_from_preset_ns | CLKOUT edges before LOCK | stop (ns) | pieces | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt 25 C | 19 | 23 | 47.34 | -7.51 | -4.98 | -0.064 | 1.02 | +27.2 | -77.05 | 3.167 | 6.32 | 468 | 0 | 564 | 6 | 1786 |
| ss 125 C | 24 | 24 | 44.33 | -12.99 | -12.71 | -0.005 | 0.08 | -0.1 | -74.05 | 2.962 | 1.47 | 300 | 0 | 391 | 3 | 1205 |
| ff -40 C | 16 | 23 | 56.55 | -6.11 | -5.94 | +0.007 | 0.16 | -2.2 | -78.83 | 3.639 | 5.70 | 296 | 0 | 400 | 3 | 1942 |

The CPU column is the bench's own count. The tt and ss figures are those of the runs of commit
6024a29 in Cost to the last digit. The tt run stops at the first chunk end at which it can be
judged, 564 ns, while it is still on the R x C1 tail (trend -0.064 ps a cycle, inside the 0.1 ps
limit), so its mean lies 2.5 ps above the predicted offset, against 0.7 ps in the run of 770ffac
that went on to 720 ns, and its spur is taken a little earlier on that tail. At ss and ff the start
at the lock voltage leaves a phase step alone, and the settled mean lies within 0.3 ps of the
predicted offset. step_error_pct moved from 7.57, 3.07 and 5.67 to 6.32, 1.47 and 5.70, because the model
now starts from each loop's own state before the first pump pulse.

The tables below come from earlier runs.

Bench loop, N = 12, 3.0 GHz, with the ring's band switch gates on VDD_VCO, LDW lifted to VDD and the
controller's RTL on the logic pins (runs build/loop_tt and build/loop_ss of `signoff sim`, commit
aca57e2). The ff row comes from bench loop at commit 3e2058a, with bench drivers on the logic pins,
FB 100 ps late, the whole-loop decks starting with the divider free and a 2 ps step (see Cause of
the stops). Offsets are FB - REF, negative with FB early.

| corner | band | TRIM | Icp (uA) | detector gain (fC/ps) | static offset predicted (ps) | measured (ps) | trend (ps a cycle) | spread (ps) | frequency (ppm) | lock time (ns) | spur (dBc) | power (mW) | step_error_pct | stop (ns) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt 25 C | 19 | 22 | 45.57 | 0.0486 | -7.71 | -8.74 | +0.087 | 1.30 | -11.2 | 336 | -76.2 | 2.944 | 7.82 | 531 | 1610 |
| ss 125 C | 21 | 25 | 45.75 | 0.0470 | -12.47 | -11.29 | -0.026 | 0.41 | +11.5 | 556 | -77.6 | 2.783 | 4.63 | 847 | 2250 |
| ff -40 C | 17 | 21 | 51.97 | 0.0557 | -6.35 | -6.17 | -0.003 | 0.05 | -0.6 | 272 | -79.0 | 3.374 | 5.08 | 463 | 2024 |

The whole sign-off run on a clean clone of commit 770ffac is the first with the controller, the
divider-free start, the ff step rule, the preset cell in the pll and the ring's centre replica
together. Its loop bench gave:

| corner | band | TRIM | Icp (uA) | static offset predicted (ps) | measured (ps) | trend (ps a cycle) | spread (ps) | spur (dBc) | power (mW) | step_error_pct | lock_from_preset_ns | CLKOUT edges before LOCK | stop (ns) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt 25 C | 19 | 23 | 47.34 | -7.51 | -6.78 | -0.012 | 0.19 | -82.9 | 3.167 | 7.57 | 468 | 0 | 720 | 2058 |
| ss 125 C | 24 | 24 | 44.33 | -12.99 | -14.20 | +0.039 | 0.62 | -71.7 | 2.962 | 3.07 | 504 | 0 | 899 | 2363 |
| ff -40 C | 16 | 23 | 56.55 | -6.11 | -6.02 | +0.002 | 0.03 | -79.6 | 3.639 | 5.67 | 420 | 0 | 692 | 3347 |

At ff the first run settled by 468 ns but LOCK had not yet risen, so the run was continued once.

The controller's flags in the same runs, with times from the start of the lock run:

| corner | PRE_EN falls (ns) | LDW high from (ns) | LOCK rises (ns) | lock_from_preset_ns | CLK_EN rises (ns) | CLKOUT edges before LOCK | LOL |
|---|---|---|---|---|---|---|---|
| tt 25 C | 8.21 | 108.3 | 376.2 | 368.0 | 384.2 | 0 | low |
| ss 125 C | 8.32 | 128.5 | 396.3 | 388.0 | 404.3 | 0 | low |

LOCK rises 67 cycles after LDW comes up to stay, and CLK_EN 2 cycles after LOCK. Neither run needed
the extension. The first CLKOUT edge follows CLK_EN by 0.27 ns at tt and 0.29 ns at ss.

The model predicted 100 cycles to settle at tt and 163 at ss, window included, against 100 and 155
for the transistor loop. With FB early the tt loop approaches the static offset from below
without crossing it: FB - REF goes from -105.7 ps to -113.0 ps on the second compared edge and then
rises slowly, and the model runs up to 7.8 ps ahead of the transistors on that rise (cycle 11,
-76.4 ps against -84.2 ps). The ss loop still swings positive, because band 21 runs slow at the
preset, to +100.6 ps against +104.0 ps in the model, and the largest difference is 4.6 ps at cycle
30. The tt lock run needed two fallbacks (larger gmin, then xmu = 0.49), so its ring ran slightly
off the free run's frequency and the first compared error was -105.7 ps instead of -100 ps. At ss
it was -99.9 ps.

With bench drivers and FB 100 ps late, the same bench gave at tt an offset of -8.03 ps, a spur of
-77.9 dBc, 2.945 mW and a step_error_pct of 4.26, and at ss -11.25 ps, -77.6 dBc, 2.783 mW and
4.63.

At ff the model predicted 86 cycles to settle, window included, against 84 for the transistor
loop. Band 17 runs 12.5 MHz fast at the preset, and the transistors reach -108.8 ps on the first
swing against -104.7 ps for the model, with the largest difference at cycle 11 (-98.0 against
-92.9 ps). At tt the divider-free start (bench drivers, commit 3e2058a) moved the settled offset
from -8.03 to -7.95 ps and the spur from -77.9 to -76.3 dBc, and left the lock time, power and
step_error_pct as they were. At ss it moved step_error_pct from 4.63 to 4.62 (1738 CPU s)
and left every other figure as it was. No run here has yet combined the controller, the divider-free start,
the ff step rule and the preset cell in the pll; the sign-off run is the first.

At ff and -40 C every run of the bench went through at the 2 ps step without a fallback.

## Design failures

- The first runs in chunks stopped at their third chunk with "the controller state ... is from
  127.017 ns, not from the last REF period before 179.615 ns". The wrapper counts time from the
  start of its own run, and the bench compared a continued piece's saved time with the time of the
  whole run. The bench now adds the piece's start to it (commit 54f6655), and a unit test holds a
  piece's state file to its own start.
- With the controller's wrapper in the deck, the lock run's operating point at ff and -40 C failed
  although the free run's converged, and the two decks differ at DC only by the inverters that
  drive the LOCK and LOL probes. The same deck converged with vntol raised from 1 to 10 uV, which
  is far below anything the bench measures. A deck that stops is now run first with that setting,
  before the larger gmin, the damping and the shorter steps, because it moves no frequency.
- With the preset in the pll and on at the start, the whole loop's operating point failed again at
  ff and -40 C (free run, bench loop at ff), and it converged with the preset held off. A first
  guess for the preset's output stage (its level and tap nodes at 0.30 V, the source and sink
  switch nodes at 0.35 and 0.25 V, the tail at 0.05 V) as .nodeset gives the operating point with
  the preset on. The same guess leaves the tt operating point as it was.
- The first lock runs ended at 250 ns at tt, where FB - REF was -22 ps and still moving about
  1 ps a cycle on the R x C1 tail (mean -27.7 ps). The 15 ps spread over 16 cycles passed on
  that tail, and the spur (-59.7 dBc) was taken there. The behavioural loop that chose the run
  length had no static offset and judged settling by the same spread. Lock now needs a flat trend
  and a mean at the predicted static offset, and the model chooses the run length. At tt the loop
  now settles at -8.0 ps against -7.7 ps predicted, and the spur is -77.9 dBc.
- The behavioural divider raised FB on the oscillator's first edge, 0.13 ns into the run, before
  any REF edge. The behavioural detector has no enable, so it held DN for almost a period and
  pulled VCTRL from 0.30 to 0.20 V, and the loop did not start from the preset. The divider now
  starts one count later, its first FB edge comes near 3.7 ns, and REF is placed 100 ps ahead of
  it.
- The lock run's first REF edge was placed from its source's delay, but REF reaches the detector
  about 48 ps later at tt (edge and reference buffer), so the first error was about 50 ps, not
  100 ps. The free run now lets REF run with the detector off and measures that delay.
- After the ring's band switch gates moved to VDD_VCO and the bias network was widened, the
  operating point of band 18 at 0.30 V and of the whole loop failed at tt, naming the bias cell's
  EN inverter output, with every fallback down to a 1 ps step. A first guess of 0 V on that node
  (.nodeset) fixed the band run but not the whole loop. Holding it at 0 V for the operating point
  (.ic, released at the start of the transient) fixed both. EN is high in every deck, so 0 V is
  the node's own value.
- The whole deck's operating point did not converge. The TSPC divider's dynamic nodes float at DC,
  and the operating point diverged to NaN in every node. The loop bench now holds the divider's
  internal nodes at zero for the operating point (.ic, released at the start of the transient).
  Any state is a legal divider state, so the first few cycles sort it out.
- At band 0 the operating point of bias, REG2, ring and outbuf also diverged. A first guess for
  VDD_VCO (0.55 V) and VREF (0.40 V) as .nodeset fixed it at every band tried.
- The ring sits at its balanced DC point after the operating point and starts only from numerical
  noise, several nanoseconds late. Two ring stage nodes are set apart by .ic.
- At ff and -40 C the band, free-run and lock decks stopped with "timestep too small", naming the
  bias cell's EN inverter output. A 4 ps step spanned the 3 ps CKDIV edge, and the Newton
  iteration ran away to NaN in the prescaler (see Cause of the stops). The band and whole-loop
  decks now take a 2 ps step at ff, and the whole-loop decks leave the divider free.
- The behavioural loop's offsets jumped by exactly the 4 ps time step, because XSPICE bridges add up
  to one step of jitter. The behavioural runs use a 1 ps step.
- With the two-stage preset, the charge deck's operating point at ff and -40 C failed with every
  wire load doubled to 0.30 fF (`make wireloads`, commit 1faebec), through every option of the
  fallback ladder. The disabled preset's drive node had no first guess; a nodeset at VDD_CP, where
  its park switch holds it, cures it (commit f9f4f82), and the ff run at 0.15 fF gave the same
  figures with and without it.

## Cost

The whole transistor loop with the controller in Icarus costs about 2.5 s of CPU a simulated
nanosecond at tt and ss with the 4 ps step, and about 4.5 s at ff with the 2 ps step. The short runs
before it (band search, pump current, static offset and divider phase) take about 175 s at tt.
Runs of `signoff sim signoff/dalrail.toml loop --corner C` at a load average of 4 to 6 on 8 cores,
user and system CPU from `/usr/bin/time`:

| corner | start of C1 | stop (ns) | pieces | steps too small | CPU (s) | the same corner in the sign-off run of eef48b7 |
|---|---|---|---|---|---|---|
| tt 25 C | preset, 0.30 V | 564 | 6 | 2, each continued from a period before | 1691 | 720 ns, 2381 s |
| ss 125 C | band run's lock voltage | 391 | 3 | 1, continued from a period before | 1120 | 899 ns, 2775 s |
| ff -40 C | band run's lock voltage | 400 | 3 | none | 2077 | 692 ns, 3717 s |

The tt and ss runs are of commit 6024a29 and the ff run of commit 54f6655, whose lock run is the
same. Most of the saving comes from the stop rule, which ends a run once it can be judged, and at ss
and ff from the start at the lock voltage. The runs before the stop rule ran to 1.25 times the
model's count, with one extension. A failed chunk costs its run up to the failure again, about 80
and 100 CPU s for the two at tt.

## Time step

Band runs at ff and -40 C stopped with "timestep too small" at one time point, each time naming the
bias cell's EN inverter output or a logic line. At tt the same happens to one to three of the
seven band runs, and it happened to a lock run near 60 ns and to a continued lock run, always at
the EN inverter output. One ran clean with gmin raised from 1e-12 to 1e-10 S (at most 70 pA at 0.7 V on
any node), others only with a 2 ps step. Raising the iteration limit (itl4 = 50) did not move the
stop, and cannot, because ngspice's Newton loop raises any iteration limit below 100 to 100.
Slight damping of the trapezoidal rule (xmu = 0.49 in place of 0.5) took all three tt band runs
through with the 4 ps step, and left band 19 at 0.30 V within 0.01% of the undamped run. The
cause is a Newton runaway on a fast clock edge, described under Cause of the stops.

A lock run that stops so is first run again to the last stop time at least half a period before
the failure, with the same options, and continued from there like any other piece. The new start
takes other time points past the spot, and the options, and with them the ring's frequency, stay
as they were. Only a second stop within a period of the first, or one in the first period of a
piece, takes the next options for the rest of the run. Without this rule the tt run of commit
54f6655 fell back to the larger gmin at 180 ns, to the damping and then to a 2 ps step at 436 ns,
and the ss run to the 2 ps step at 263 ns. The ss loop had settled at -12.4 ps there, and the
step's 0.1% in the ring's frequency pulled FB - REF to -29.2 ps and left it settling again beyond
487 ns. With the rule (commit 6024a29) the tt run stopped once, at 34.567 ns, and went on from
32 ns, and the ss run stopped once, at 310.406 ns, and went on from 307 ns, both with the default
options to the end.

A band or other short deck that stops so is run again with the larger gmin, then with that
damping, then with half and a quarter of its largest step, and the log says which. The order matters for the ring, whose frequency depends on
the step. At tt, band 19 at 0.30 V reads 3.0060 GHz with the 4 ps step, 3.0091 GHz with 2 ps and
3.0099 GHz with 1 ps (over 2 to 4 ns). In a continued lock run, a 2 ps step in place of 4 ps turned
FB - REF from +1 to -3 ps a cycle at the join. The continued run therefore starts with the options
of the run it continues. Band runs that fall back to a 2 ps step still read about 0.1% high
against the others, which moves the gain by about 1%.

The lock run at tt with the controller in the loop (build/loop_tt) stopped without options at
32.107 ns and with the larger gmin at 36.107 ns, each exactly on a rise of the REF source
(4.107 ns plus whole periods), with a step of 5e-24 s and the branch of RSTB's drive source
named. The damped run went through. A 40 ns run of the same deck with bench drivers in place of the
controller (build/mine/probe_drivers) stops at 32.107 ns in the same way, so the controller is not
the cause.

A node shunt is no remedy here. With 10 Gohm on every node (rshunt), band 19 at 0.30 V ran 0.4%
slow (2.9941 GHz), through the bias cell's high-impedance nodes, and a band search that used it
chose TRIM 24 in place of 22.

## Whole loop at ff and -40 C

The runs below were made before the cause was found, with the 4 ps step and the divider held at
zero. The whole-loop deck at ff and -40 C stopped. Its operating point fails outright, and with
`rshunt=1e9` it converges but the transient stops at 73 ps with the 4 ps step, again naming the
bias cell's EN inverter. Neither the larger gmin nor a 1 ps step rescues it. In a 1.5 ns slice of
the free run (bench loop, ff), `rshunt=1e10` with a 3 ps step ran clean, and so did `rshunt=1e9`
or `1e10` with a 2 ps step. The loop bench does not use a shunt, because 10 Gohm on every node
slows the ring by 0.4% at tt through the bias cell's high-impedance nodes (see Time step). No
shunt is needed since the step rule.

With the ring's new band switch gates, the whole-loop operating point fails at ff in the same way
even with the bias cell's EN inverter output held at 0 V, which cured it at tt, and with every
fallback down to a 1 ps step.

In the same deck, removing any one of three bias devices that EN's inverter drives (the start-up
pull-up, the start-up off switch, or the core sink's off switch) made the run go through. These
devices are off or idle in normal operation, which pointed at the compiled model's behaviour near
zero gate bias at -40 C rather than at the circuit. That reading was wrong, see Cause of the stops.

A further set of runs on the failing phase deck of the last sign-off run (bench loop, ff, each an
operating point of 5 to 40 CPU s) gave these results:

- The operating point fails with and without the deck's `.ic` and `.nodeset` lines on the bias
  cell's EN inverter. With `gminsteps=100 srcsteps=100` the named node moves from `enb` to `fsb`, so
  the named node is likely the first unconverged one rather than the cause.
- Without the divider's all-zero `.ic` the phase deck converges at ff (and at tt and ss), but the
  band deck of the same run then fails at its operating point. With `itl1=1000` the band deck
  converges and the phase deck does not.
- `rshunt=1e10` after the existing fallbacks, at the 4 ps step, gives an operating point for the
  phase deck, but its transient stops at 2.74 ns with a step of 5e-24 s, again at `enb`.
- At -39 C the deck fails in the same way, so the fault is not tied to the model's -40 C end.

## Cause of the stops

The stops come from Newton iterations that run away on a fast clock edge. The bias cell plays no
part in them. We traced them on the band deck of bench loop at ff and -40 C, band 16 at 0.30 V
with the 4 ps step, which stops at 0.397 ns after 6 CPU s, and on the same deck with xmu = 0.49,
which stops at 1.765 ns. For the trace we compiled a private copy of the kit's BSIM-CMG source
that prints each device's terminal voltages and currents and changes nothing else. The runs we
traced with it stop at the same time points as with the kit's own compiled model.

- Both runs stop on a rising edge of CKDIV. At ff and -40 C this edge rises from 20 to 80% in 2.7
  to 3.1 ps (the same deck with a 1 ps step), so one 4 ps step spans all of it.
- The first Newton iteration of that step puts CKDIV at 0.93 V and pulls the prescaler's evaluate
  nodes a4 and b2, which sit between the CK-gated NMOS and the device above it, to -0.2 V. The
  model has no voltage limiting, so the iterations swing wider each time. They reach 50 V after 4
  iterations and 8e15 V after 16, and at the next one every node is NaN.
- ngspice evaluates OSDI devices at the previous Newton iterate, also after it rejects a step.
  Every shorter step is therefore started from NaN and fails at once, down to 5e-24 s. A larger
  gmin, damping, another iteration limit or a smaller step cannot rescue a run after that. They
  only move the time points, so that the runaway happens elsewhere or not at all. With itl4 = 5
  or 8 the stop stayed where it was, and each attempt still made 100 iterations.
- ngspice then reports the first node in its list that holds NaN (`set ngdebug` prints "node
  xbias.enb is nan"). The bias cell is instanced first and its EN inverter output is its first
  node, so that node is named whatever fails. With gminsteps and srcsteps the name moved to fsb,
  another node near the top of the list, and with the bias cell replaced by ideal sources the
  damped deck named ireg2.
- Restarted from the node voltages of its last accepted point, the deck passes that edge and stops
  2.05 ns later.
- Removing a bias device changes the order and rounding of every iteration, so it moves the stop
  by chance. Without the start-up pull-up, this band deck failed in its operating point instead.

The whole-loop operating point at ff fails in the same way. In the free-run deck of the loop bench
at ff, with the divider's internal nodes held at zero, the iterations drive the output buffer's
chain to about 1e6 V. Without that hold the same deck converges.

The runaway needs a step that spans an edge, so it is occasional at tt and frequent at ff and
-40 C, where the edges are fastest. These runs at ff and -40 C show the effect of the step:

| deck | largest step | result | CPU (s) |
|---|---|---|---|
| band 16 at 0.30 V, 4 ns | 4 ps | stops at 0.397 ns | 6 |
| band 16 at 0.30 V, 40 ns | 2 ps | reaches its stop | 112 |
| band 16 at 0.30 V, 40 ns | 1 ps | reaches its stop | 267 |
| free run, divider held at zero | 1 ps | operating point fails | 16 |
| free run, divider free, 14 ns, first guesses from band 16 | 4 ps | stops at 53 ps | not timed |
| free run, divider free, 14 ns | 2 ps | reaches its stop | not timed |
| free run, divider free, 14 ns | 1 ps | stops at 9.000 ns | not timed |

The 1 ps free run stops exactly on the REF edge at 9 ns, with no device voltage out of range in
the last 11 ps and no NaN, so it is a different stop. We did not trace it further. These runs used
the cells of an earlier commit. The figures with the cells of commit 737ed59 follow.

The loop bench therefore runs its band and whole-loop decks at ff with a 2 ps step and keeps 4 ps
at tt and ss. The whole-loop decks no longer hold the divider at zero, while the band decks still
do, because the band 16 deck's operating point fails without it. The bias cell was not changed.
The .ic that holds its EN inverter output at 0 V stays, since that is the node's own value with EN
high. A device model compiled with voltage limiting, or a simulator that restarts a rejected step
from the last accepted point, would remove the cause itself.

### Where the runs stop with the present cells

The runs below are in build/ffstep. Their decks come from bench loop's own deck builders at commit
737ed59, with the corner header and cells that `signoff sim signoff/dalrail.toml loop --corner ff`
wrote. The tt and ss headers were written by hand in the same form, with those corners'
parameters. The band decks are band 16 at
0.30 V at ff and -40 C, band 19 at tt and band 24 at ss. The free-run deck is the whole loop with
bench drivers, band 16 and TRIM 23. Each run is named as in build/ffstep/results.txt.

| run | corner | deck | largest step | result | CPU (s) |
|---|---|---|---|---|---|
| r0_4ps | ff | band, 4 ns | 4 ps | stops at 0.069 ns | 11 |
| s2_2ps | ff | band, 4 ns | 2 ps | reaches its stop, 2.98301 GHz over 2 to 4 ns | 27 |
| L2_2ps_40 | ff | band, 40 ns | 2 ps | stops at 28.891 ns | 147 |
| L1_1ps_40 | ff | band, 40 ns | 1 ps | reaches its stop, 2.98390 GHz over 2 to 4 ns, 2.98446 GHz over 20 to 40 ns | 383 |
| w4_free20 | ff | free run, 20 ns | 4 ps | stops at 1.905 ns | 27 |
| w2_free40 | ff | free run, 40 ns | 2 ps | reaches its stop, 2.98450 GHz over 20 to 40 ns | 347 |
| tt19_4ps_40 | tt | band, 40 ns | 4 ps | stops at 28.313 ns | 95 |
| ss24_4ps_40 | ss | band, 40 ns | 4 ps | reaches its stop, 3.02461 GHz over 20 to 40 ns | 117 |

The machine carried a load average of 9 to 17 on 8 cores during these runs, so their CPU seconds
run higher than those above for the same work. Time points and Newton iterations (below) compare
better.

Every stop lies on a CKDIV edge, rising or falling, or 13 to 25 ps after a CKDIV rise (13 to 18 ps
at ff, 24.6 ps at tt). In a run of the band deck at ff with a 0.25 ps step (run fine), the
prescaler's output po changes state 18 to 21 ps after each CKDIV rise, at up to 0.15 V/ps, the
fastest slope in the circuit at that time. po clocks the counter's stages, whose stacked nodes are
built like a4 and b2. The step that starts po's edge is therefore a second place where runs stop
in the same way, with a step of 5e-24 s, although we did not trace the iterations there. A
2 ps step is short enough for the CKDIV edge but still meets this second place now and then, as
L2_2ps_40 shows. The bench's first fallback, vntol = 10 uV, took that deck through 40 ns with the
2 ps step (L2v_2ps_vntol_40, 199 CPU s, 2.98371 GHz over 20 to 40 ns). The bench's band runs
last 4 ns, and the whole-loop free run went 40 ns with the 2 ps step without a fallback.

### Cures tried at ff

We looked for a change that keeps the 4 ps ceiling for most of a run. Each candidate ran on the
4 ns band deck first, and where that went through, on the same deck for 40 ns:

| run | change, with the 4 ps ceiling | 4 ns deck | time points, Newton iterations (4 ns) | frequency, 2 to 4 ns (GHz) | 40 ns deck |
|---|---|---|---|---|---|
| s2_2ps | none, 2 ps ceiling (reference) | reaches its stop | 2009, 6751 | 2.98301 | stops at 28.891 ns |
| a_trtol1, c_trtol05, h_trtol02 | trtol = 1, 0.5, 0.2 | stops at 1.732, 0.070, 0.069 ns | - | - | - |
| d_reltol1e4 | reltol = 1e-4 | operating point fails | - | - | - |
| l_chg3e16 | chgtol = 3e-16 | stops at 0.227 ns | - | - | - |
| e_chgtol1e16, L3_chg1e16_40 | chgtol = 1e-16 | reaches its stop | 1536, 5756 | 2.98117 | stops at 5.083 ns |
| j_chg3e17, L4_chg3e17_40 | chgtol = 3e-17 | reaches its stop | 1915 (371 rejected), 6938 | 2.98214 | stops at 24.884 ns |
| i_chg1e17 | chgtol = 1e-17 | reaches its stop | 2355 (522 rejected), 8388 | 2.98181 | not run |
| k_chg1e16_tr1 | chgtol = 1e-16, trtol = 1 | reaches its stop | 4254, 14038 | 2.98353 | not run |
| g_xmu to p_xmu020 | xmu = 0.49, 0.45, 0.4, 0.3, 0.2 | stops at 0.069, 1.057, 0.065, 0.385, 0.369 ns | - | - | - |
| b_gear | gear | stops at 2.409 ns | - | - | - |
| f2_gear_trtol1 | gear, trtol = 1 | reaches its stop | 1424 (272 rejected), 5835 | 2.97459 | not run |
| t3_trap3, g3_gear3 | 3 ps ceiling, trap or gear | both stop at 0.068 ns | - | - | - |
| x2_ring3, y2_ring3_40 | breakpoints 4 to 24 ps after each ring output crossing | reaches its stop | 1215, 4753 | 2.98139 | stops at 16.176 ns |
| x3_ring6, y3_ring6_40 | breakpoints 2 to 24 ps after each ring output crossing, closer together | reaches its stop | 1498, 5623 | 2.98057 | stops at 8.789 ns |
| z2_both, z2_both_40 | breakpoints ahead of both CKDIV edges and through the po edge, 8 ps apart | reaches its stop | 1305, 5032 | 2.97967 | stops at 32.276 ns |
| z3_dense | the same, 4 ps apart | reaches its stop | 1675, 6319 | 2.97928 | not run |

- chgtol defaults to 1e-14 C, far above the charge of a 7 nm device, so the truncation error
  hardly limits the step in these decks, and trtol alone only moved the stops. From 1e-16 C down the
  error control does shorten the steps across the edges (to at most 1.4 ps at 1e-17 C), but a
  ring stage is always switching, so it shortens them everywhere else as well and rejects many
  points. Such runs cost about as much as the 2 ps step and still stopped within 40 ns.
- No damping of the trapezoidal rule took the 4 ns deck past 1.1 ns. Gear went further than
  trapezoidal integration and still stopped. With trtol = 1 it went through, with the ring 0.28%
  slower than with the 2 ps step.
- We found no option of ngspice 45 that restarts a rejected step from the last accepted point.
- The breakpoints came from XSPICE bridges: an adc_bridge on the ring's output, then a dac_bridge
  whose transitions are breakpoints, and ngspice cuts the step to a tenth after each. The ring
  output leads the CKDIV rise by 14 ps and its fall by 17 ps, so the breakpoints can be placed
  ahead of each CKDIV edge. Between breakpoints the step grows back by doubling. The sets that
  ended 10 ps after the CKDIV rise left po's edge at 2.6 to 4 ps, and their 40 ns runs stopped
  13 and 18 ps after a CKDIV rise. Reaching through po's edge with breakpoints 8 ps apart, the
  step there still grew to 3.2 ps, and the 40 ns run stopped at po's edge after 32 ns. Set 4 ps
  apart, which holds the step near 1 ps, they cost 6319 iterations against 6751 for the 2 ps
  step everywhere. The ring read 0.1% slower than with 2 ps in these runs. The same elements in
  the free-run deck made its operating point fail (z2_free20).

None of these kept the 4 ps ceiling through a 40 ns band run. The ones that went through the 4 ns
deck at 0.70 to 0.85 of the 2 ps step's iterations stopped later in the 40 ns run, and those that
held the step short enough cost about as much as the 2 ps step. The loop bench therefore keeps
FAST_STEP at ff. A cure would need the simulator to restart a failed step from its last accepted
point, or a model compiled with voltage limiting.

## The controller in the loop

The lock run takes every logic pin of the pll but RSTB from the controller's RTL, which runs in
Icarus inside ngspice through the XSPICE d_cosim model (`simulation="ivlng"`). A wrapper that
belongs to the bench, not to the product, instantiates `ctrl` and starts it in the last step of a
relock search at N = 12. Calibration is done, and the table entry for N = 12 holds the band and
TRIM that the bench's own band search found. The bench compiles the wrapper and rtl/ with
`iverilog -g2012` into the run folder, with the band, TRIM and start levels as parameters. A
missing Icarus, a failed compile or a d_cosim that cannot load the image stops the bench.

| signal | path |
|---|---|
| REF at the detector, FB, LDW, RSTB | adc_bridge at half VDD with 20 ps delays, into the wrapper |
| BAND, TRIM, N, EN, FS, PRE_SEL | wrapper (20 ps output delay), dac_bridge with 20 ps edges, 2 kohm in series onto the pll's pin |
| PFD_EN, PRE_EN, CLK_EN | wrapper, dac_bridge, logic_drive inverter onto the pll's pin |
| LOCK, LOL | wrapper, dac_bridge and 2 kohm onto a probe node with its wire load |

The static pins and probes take a bridge and a series resistor in place of an inverter, which
saves 40 of the 48 BSIM-CMG devices that drove the pins. 2 kohm lies near the measured on-resistance of
the controller's output inverters at tt (3.7 kohm for the 2-fin PMOS, 5.4 kohm for the 1-fin NMOS)
and below it. With 4 kohm the tt operating point of the lock deck diverged, and with 2 kohm it
converges at every corner. The pins whose edges time the loop (PFD_EN, PRE_EN and CLK_EN) keep
their inverters. The lock deck can also carry a sine on VDD for the supply-rejection sweep, which
is not built yet. The bench supply of the pin drivers and the spine stage then carries the same
tone, since the chip shares those supplies with the IP, and every pin keeps its inverter on that
supply so that the tone reaches the drivers as it would on chip.

The controller's rst_n is read from the RSTB pin, which a bench driver holds at VDD. The first REF
edge moves the sequencer into acquisition. The second loads TRIM from the table, releases the
preset and enables the PFD, and LOCK follows 64 cycles of LDW and the two synchroniser flops
later. The bench prints these figures from the probes:

| figure | meaning |
|---|---|
| lock_from_preset_ns | LOCK's rise less PRE_EN's fall, both at half VDD |
| clkout_edges_before_lock | rising and falling crossings of CLKOUT at half VDD before LOCK rises |
| lock_held | LOCK stays high from its rise to the end of the run |
| lol | LOL is high anywhere in the run |

A run in which PFD_EN never rises, the preset is never released or LOCK never rises stops the
bench without figures. The compared REF edges are those after PFD_EN's rise at the pin.

The RTL raises PFD_EN a few tens of ps after a REF edge. The earlier bench started with FB 100 ps
late, so the detector would have been enabled between that REF edge and its FB edge, and the FB
half would have fired alone and pumped down for most of a period. The lock run now starts with FB
100 ps early, which keeps the error size and enables the detector while both inputs are high. The
free run places REF so that the third REF edge at the detector, the first compared, comes 100 ps
after an FB edge. The free run holds CLK_EN low, as the controller does before lock, so that
both runs start from the same operating point. The model's cycle-step mode takes a negative first
error as an FB edge before the REF edge with DN pending, and step_error_pct is scaled by the size
of that error.

In a 30 ns slice of the lock deck at tt (folder build/mine/slice_tt) PFD_EN crossed half VDD 56 ps
after the REF edge at the detector, and the first compared FB - REF was -100.2 ps. The whole runs
are in Results.

Two things about d_cosim shaped the wrapper:

- d_cosim holds its outputs at ZERO through the operating point and runs the Verilog only from the
  first time step. The wrapper therefore writes every register of the controller at time 0 rather
  than going through a reset, which would put EN low and the reset codes on the pins. Each port
  gives its output's change from the start level, and the deck inverts the ports of outputs that
  start low, so every pin holds its start level through the operating point. The wrapper stops
  the run with an error if its outputs at 1 ps differ from the levels that the deck assumes.
- A continued run cannot carry the Verilog's state through `wrnodev`. The wrapper writes every
  register to a state file at each fall of REF, which lies a quarter period before the stop of a
  lock run, and the continued run loads that file and takes its start levels from it. The bench
  checks that the file comes from the last REF period before the join. A 10 ns continuation of
  the slice above kept PFD_EN high and FB - REF went on from -98.0 to -94.9 ps without a step.
