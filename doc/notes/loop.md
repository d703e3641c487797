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
| lock | the whole loop from VCTRL = VZ = 0.30 V, the first compared REF edge 100 ps ahead of FB | lock, offset, spur, power, trajectory |

The phase error in the static offset runs is taken as in the loop, FB minus REF at half VDD on the
PFD's inputs, so the predicted offset is directly comparable with the loop's.

## Settling and run length

The loop is settled when the least-squares trend of FB - REF over the last 16 reference cycles is
under 0.1 ps a cycle and its mean lies within 5 ps of the predicted static offset. Lock also needs
those 16 offsets within 15 ps of each other, the output within 500 ppm of 3.0 GHz, and LDW high at
every one of those cycles. The spur is taken from the same window. LDW's threshold is half the
supply that it swings to, chosen as whichever of VDD_CP and VDD lies nearer its highest level, so
it holds with the detector's own output and with a stage that lifts LDW to VDD. The lock time is
counted from the first compared edge to the start of the first window from which every later
window is settled.

The run length comes from the model's cycle-step mode, fed with the band's three frequencies, the
measured Icp, the filter at the corner's scales and the predicted static offset, and started as
the transistor loop starts. The first run ends 1.25 times the model's settling count (window
included) after the first compared edge, plus 4 cycles, at most 900 ns. If its last window is not
settled, the run is continued once from the node voltages at its end (`wrnodev`, read back as
.ic) by half its length or 32 cycles, whichever is longer, and at most to 1300 ns in all. Each run
stops about a quarter period before a REF edge, where REF is low, so the continued run starts its
reference source cleanly. A 24 ns run at tt continued from 12 ns gave FB edges within 0.05 ps of
one straight run, and a lock run at tt stopped at 103 ns and continued to 231 ns shows no step in
FB - REF at the join.

## Model against schematic

The bench runs the model from the transistor loop's own first error, at the same REF edges, over
the whole run. The figure step_error_pct is the largest difference of the two FB - REF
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

Bench loop, N = 12, 3.0 GHz, with the ring's band switch gates on VDD_VCO and LDW lifted to VDD,
the whole-loop decks starting with the divider free, and a 2 ps step at ff (see Cause of the stops).
Offsets are FB - REF, negative with FB early. Every row comes from bench loop at commit 3e2058a.

| corner | band | TRIM | Icp (uA) | detector gain (fC/ps) | static offset predicted (ps) | measured (ps) | trend (ps a cycle) | spread (ps) | frequency (ppm) | lock time (ns) | spur (dBc) | power (mW) | step_error_pct | stop (ns) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt 25 C | 19 | 22 | 45.57 | 0.0486 | -7.71 | -7.95 | +0.050 | 1.00 | -1.5 | 384 | -76.3 | 2.945 | 4.26 | 619 | 1577 |
| ss 125 C | 21 | 25 | 45.75 | 0.0470 | -12.47 | -11.25 | -0.027 | 0.44 | +12.1 | 512 | -77.6 | 2.783 | 4.62 | 791 | 1738 |
| ff -40 C | 17 | 21 | 51.97 | 0.0557 | -6.35 | -6.17 | -0.003 | 0.05 | -0.6 | 272 | -79.0 | 3.374 | 5.08 | 463 | 2024 |

The model predicted 117 cycles to settle at tt, 152 at ss and 86 at ff, window included, against
112, 144 and 84 for the transistor loop. The largest difference between the two trajectories
lies on the first swing at every corner: at tt the model undershoots to -61.8 ps where the transistors reach
-57.5 ps (cycle 10), and at ss it overshoots to +74.4 ps against +69.7 ps (cycle 20). The ss loop
swings positive first, because band 21 runs 14.4 MHz slow at the preset. At ff band 17 runs
12.5 MHz fast at the preset, and the transistors reach -108.8 ps on the first swing against
-104.7 ps for the model, with the largest difference at cycle 11 (-98.0 against -92.9 ps).
At tt the divider-free start moved the settled offset from -8.03 to -7.95 ps and the spur from
-77.9 to -76.3 dBc, and left the lock time, power and step_error_pct as they were. At ss it moved
step_error_pct from 4.63 to 4.62 and left every other figure as it was. Before the ring's change,
the same bench gave at tt a static offset of -8.67 ps, a spur of -76.3 dBc, 1.872 mW and a
step_error_pct of 5.62, with TRIM 22.

At ff and -40 C every run of the bench went through at the 2 ps step without a fallback.

## Design failures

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

## Cost

The whole transistor loop costs about 2.2 s of CPU a simulated nanosecond at tt with the 4 ps step
(8.7 ms a time point), and the short runs before it (band search, pump current, static offset and
free run) about 150 s. The loop bench took 1577 CPU seconds at tt (619 ns) and 1738 at ss
(791 ns). At ff the 2 ps step doubles the cost of a nanosecond, and the bench took 2024 CPU seconds
for its 463 ns. The model's settling count sets the run length, so a corner that settles more slowly
costs more.

## Time step

Band runs at ff and -40 C stopped with "timestep too small" at one time point, each time naming the
bias cell's EN inverter output or a logic line. At tt the same happens to one to three of the
seven band runs, and it happened to a lock run near 60 ns and to a continued lock run, always at
the EN inverter output. One ran clean with gmin raised from 1e-12 to 1e-10 S (at most 70 pA at 0.7 V on
any node), others only with a 2 ps step. Raising the iteration limit (itl4 = 50) did not move the
stop. Slight damping of the trapezoidal rule (xmu = 0.49 in place of 0.5) took all three tt band
runs through with the 4 ps step, and left band 19 at 0.30 V within 0.01% of the undamped run. The
cause is a Newton runaway on a fast clock edge, described under Cause of the stops.

A deck that stops so is run again with the larger gmin, then with that damping, then with half
and a quarter of its largest step, and the log says which. The order matters for the ring, whose frequency depends on
the step. At tt, band 19 at 0.30 V reads 3.0060 GHz with the 4 ps step, 3.0091 GHz with 2 ps and
3.0099 GHz with 1 ps (over 2 to 4 ns). In a continued lock run, a 2 ps step in place of 4 ps turned
FB - REF from +1 to -3 ps a cycle at the join. The continued run therefore starts with the options
of the run it continues. Band runs that fall back to a 2 ps step still read about 0.1% high
against the others, which moves the gain by about 1%.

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
the last 11 ps and no NaN, so it is a different stop. We did not trace it further.

The loop bench therefore runs its band and whole-loop decks at ff with a 2 ps step, shorter than
the CKDIV edge, and keeps 4 ps at tt and ss. The whole-loop decks no longer hold the divider at
zero, while the band decks still do, because the band 16 deck's operating point fails without it.
The bias cell was not changed. The .ic that holds its EN inverter output at 0 V stays, since that
is the node's own value with EN high. A device model compiled with voltage limiting, or a simulator
that restarts a rejected step from the last accepted point, would remove the cause itself.

## The controller in the loop

Not built yet. One hazard was found by reading the PFD against the controller's timing. The RTL
raises PFD_EN a few tens of ps after a REF edge, and the bench starts with FB 100 ps late, so the
detector would be enabled between that REF edge and its FB edge. The FB half would then fire alone
and pump down for most of a period. Starting with FB 100 ps early instead keeps the same error size
and enables the detector while both inputs are high, so the next pair is the first compared.
