# Ring oscillator

## Design

The ring is five current-starved inverters on VDD_VCO. Each stage has a PMOS source at the top
and an NMOS source at the bottom (800 fins, l = 40 nm) around a 1250-fin inverter (l = 20 nm), so
the node swing is rail to rail and the stage delay is set by the source current. The inverter is
large against its own load, which keeps the fixed part of the delay small and lets the frequency
follow the current over the 5:1 that the band DAC spans.

The stage sources mirror two diodes, PB and NB, each four sevenths of a source, so the bias network
carries about 1.75 times the current of one stage source and its own noise stays small against it.
The band DAC sinks the PB diode current. Every leg is a pair of NMOS devices under one drain switch:

- a main device on the filtered line NF, a copy of IREF_VCO (5 uA, VREF/R);
- a control device on the line NV, which carries the control current described below.

The fixed leg holds ten units and the switched legs hold 1, 2, 4, 8 and 16 units for B0 to B4.
Because the main and the control part of each leg switch together, VCTRL scales the current of
every band by the same share, so the relative gain g stays near-constant across bands. The
switches sit in the leg drains. Each bit passes through two small inverters on VDD_VCO, so a switch
gate sits at VDD_VCO or at ground and VDD ripple on B0 to B4 does not reach the legs. A 0.7 V input
holds the first inverter's PMOS off, since its source sits at 0.55 V. The switches are twice as wide
per unit as a 0.7 V gate would need, which keeps the leg drains at 0.175 V (0.171 V with 0.7 V
gates). A code change puts no charge on NF, and the switch resistance does not set the current.

VCTRL drives only the gate of one slvt NMOS with a source resistor (320 fins, 1.875 kohm), so the
loop filter sees no DC load. Its current runs through a PMOS mirror into the control diode. The
resistor tracks the IREF resistor, so the control share holds over the resistor spread.

A replica of the transconductor has its gate at 0.30 V, the window centre, and takes its own
current back out of the control diode through a mirror of the same shape (Npr, Npy, Nqd, Nqs). A
long PMOS copy of IREF (Np2) puts the centre current into the diode. At 0.30 V the two
transconductor currents cancel together with their threshold's temperature slope, so the control
current there follows IREF, and VCTRL adds or removes only the transconductor's change about the
centre. The replica gate sits on a divider from VDD_VCO (100 and 120 kohm, 4 pF, 730 kHz), which
REG2 sets from VREF. The Np2 gate is low-passed at 80 kHz like NF (500 kohm, 4 pF), and FS shorts
that filter too. The replica's sink Nqs is 30% wider than its diode, so the centre current falls
by 6% from -40 to 125 C. This takes back part of the reference mirror's own rise with
temperature (see the temperature slope below).

IREF_VCO enters a diode-connected PMOS (l = 160 nm, the IREF pin sits near 0.2 V) and is copied
into the NMOS diode that sets NF at 33 uA. NF is low-passed by 125 kohm and 16 pF (80 kHz), since
the ring current is the reference multiplied several hundred times. Above the pole the resistor's
noise on NF falls as 1/(R C^2), so the resistor is kept low and the capacitor large. FS shorts the
filter resistor during start-up, and the 33 uA copy charges the 16 pF in about 140 ns (C V / I).

OUT is buffered by two small inverters on VDD_VCO and swings 0 to 0.55 V.

| port | role |
|---|---|
| VDD_VCO, VSS | REG2 output, ground |
| VCTRL | control voltage, gate load only, f rises with VCTRL |
| IREF | bias sink IREF_VCO, 5 uA into the pin |
| FS | shorts the NF filter while high |
| B0..B4 | band code, B0 the LSB, active high |
| OUT | ring output at VDD_VCO swing, for outbuf's input stage |

## Results

Figures from the vco bench (bias, REG2, ring and outbuf on one VDD). The runs at tt 25 C and ss
125 C used a 1.5 ps step ceiling, those at ss -40 C and ff -40 C 1 ps.

| figure | tt 25 C | ss 125 C | ss -40 C | ff -40 C | limit |
|---|---|---|---|---|---|
| f_low_ghz | 1.115 | 1.013 | 0.962 | 1.216 | at most 1.5 |
| f_high_ghz | 4.134 | 3.779 | 3.436 | 4.448 | at least 3.0 |
| overlap_min_pct | 58.1 | 56.0 | 59.3 | 59.3 | at least 25 |
| supply_step_pct | 0.033 | 0.065 | 0.043 | 0.017 | at most 0.05 at ss |
| sh_reg2_db_1mhz | -65.3 | -56.7 | not run | -79.3 | budget -41 |
| sh_reg2_db_10mhz | -62.7 | -55.3 | not run | -76.0 | budget -41 |
| band nearest 3 GHz | 19 | 21 | 26 | 17 | |
| ring current at that band (mA) | 2.09 | 2.15 | 1.76 | 2.21 | |
| S of the ring | -0.10 | -0.14 (sign corrected) | +0.29 | +0.02 | magnitude 0.3 |
| g at that band (1/V) | 0.54 | 0.48 | 0.52 | 0.56 | near 0.6 |

At ss -40 C the AC run of the second bias and REG2 did not reach an operating point, so that run
printed no figures. The values in its column were read from the run's log (the band table and the
three supply runs, which had finished). The S x abs(H_REG2) figures at ss -40 C are missing.
ff 125 C, tt -40 C, tt 125 C, ss 25 C and ff 25 C were not run.

The ss 125 C run was made with the sense source stepping VDD_VCO down instead of up, so its
printed s_ring (+0.135) has the wrong sign and its S x abs(H_REG2) figures are unaffected. The
source has been turned round since.

The supply step misses its limit at ss 125 C (0.065%). In that run VDD_VCO rose by 0.056% for the
1% step of VDD, which is the VREF move passed through REG2. IREF_VCO follows VREF in the same
ratio, so the ring current rose by about the same share, and the ring's own S takes back only
0.14 of it. A VREF that moves by 0.01% or less for a 1% step, as budgeted, is needed; the ring
cannot absorb it without an S near -1, which the REG2 ripple budget does not allow.

These runs were made on the first cut, before the noise rework and the centre replica. The
temperature slope section below gives the present ring's figures.

## Design failures

A current-fed ring (plain inverters on a virtual ground fed by the DAC legs) was tried first.
Its band DAC carried the full ring current, which is good for noise, but the ring ran near
0.25 V, so at constant current its frequency rose by 35 to 50% from -40 to 125 C (ff, band 0
went from 1.22 to 1.84 GHz), and OUT swung only from the virtual ground to VDD_VCO. We moved to
per-stage sources with a rail-to-rail swing, where the frequency at constant current moves by
less than 12% over temperature.

The first per-stage cut had S = -0.33 at 3 GHz (tt, ideal supply). The starved stage switches at
a fixed distance below its rail, so its delay grows with VDD_VCO. We made the stage sources
smaller for the same current, which raises their current density, and gave the PMOS copy that
feeds the NB diode a 20 nm channel, so the NMOS side current rises with VDD_VCO. S went to -0.16
with an ideal supply and to -0.10 in the bench at tt.

A first VCTRL path with a single wide slvt NMOS into the legs was nonlinear at the low end of the
window (slope 3:1 over 0.15 to 0.45 V). With a 7.5 kohm source resistor and a transconductor drain
held high by a low-Vsg slvt PMOS diode, the slope varies by about 13% over the window and by 6%
between 0.2 and 0.4 V.

## Simulation notes

At its balanced DC point the ring draws several milliamperes of crossover current, and the
operating point of bias, REG2 and ring does not converge. Benches start the ring from two stage
nodes, for example `.ic v(xring.r1)=0 v(xring.r2)=0.5`. An AC run leaves the ring out of the deck
(REG2 note, design failures).

With trap and a step ceiling of 3 ps, a ring-only run with an ideal supply stops with a step too
small within 2 ns, and at 2 ps it runs through 25 ns. With bias, REG2 and outbuf around it, 3 ps
stops within 0.1 to 5 ns and 2 ps within 0.1 to 75 ns, always naming node vreg. The time points
just before such a stop show outbuf's level shifter and divider drivers moving 0.2 to 0.3 V in
one step. None of itl4 = 100, gmin, rshunt, reltol, abstol, chgtol, trtol, vntol or gear got a
3 ps run at ff 125 C past 5 ns. The vco bench used 1.5 ps, at which no run stopped after the
second bias and REG2 left its transients (14 runs). Since its third cut (below) the bench has no
divider drivers in its outbuf and takes 1/400 of band 0's period, 2.0 to 2.65 ps. signoff voids a run in which any analysis
stopped, even when the deck runs it again at a smaller step, so a stop at any corner is a failed
row, not a slower run.

The sweep runs about 100 ns from the operating point, while NF (2 us) and VREF (2.2 us) are far
from settled, so the band table depends on the path that led to each band. Measuring the 0.45 V
window from its own operating point read it 0.3 to 0.5% lower than the one run does, because the
operating point with the ring held still puts VDD_VCO and NG, and so NF, elsewhere. The rows have
far more margin than this, but two benches that measure the same band by different paths can
disagree at that level.

The vco bench first chose its supply runs by the resistor spread (1.2 at ss, 1.0 at tt), so with
the passives set against the process it skipped the supply step at ss and made it at ff. It now
reads the oxide thickness of the corner's model cards (crossings note).

At ss, -40 C with the passives at 0.8 the operating point of the band 0 run did not converge
(gmin and source stepping both fail), although the band sweep of the same run did, so the bench
printed no figure there. The vco deck now gives IREF_VCO a start value of 0.30 V beside its other
nodesets, and the run converges and prints every figure (crossings note). A nodeset only guides
the search for the operating point, and the circuit is unchanged. It moved the CI figures in
their fourth digit (supply step at ss 125 C from 0.0071021 to 0.0070429%, at tt 25 C from
0.0053631 to 0.0053333%, f_high at tt 25 C from 4.1470 to 4.1468 GHz). Solving the supply runs
to reltol 1e-4, abstol 1e-15 and vntol 1e-9 left both step figures as they were, so the operating
points agree and the difference, 0.6 ppm of frequency between the two runs of a step, comes from
the transient's own time points. The move is about a thousandth of the supply-step limit.

## Cost

The vco bench ran ten times in a sign-off: at -40, 25 and 125 C at each corner for the range and
overlap rows, and once more at ss at the corner's own conditions for the supply step, which
signoff kept apart from the ss 125 C run although the two are the same. The supply-step row now
names 125 C, so the bench runs nine times. CPU time of whole runs (`signoff sim`, user time):

| run | ring | old deck | this deck |
|---|---|---|---|
| vco, tt 25 C | first cut | 703 s | 211 s |
| vco, ff 125 C | first cut | 1886 s | 167 s |
| vco, ff 125 C | rework | 812 s | 190 s |
| vco, tt 25 C | rework | stops at its operating point | 205 s |
| vco, ss, all four runs | first cut | not run | 1108 s |

In a 1 ps run every time point sat at the ceiling (218366 points for 218 ns at tt, none
rejected), so the number of points is the simulated time over the ceiling. A point costs 2.6 to
2.8 ms, nine tenths of it in loading the BSIM-CMG devices, at 3.1 to 4.1 iterations a point. The
bench was cut as follows:

- The second bias and REG2 are read in (`.if`) only for the AC run of the REG2 supply path, and
  the transients save three vectors. A point at tt went from 3.2 to 2.6 ms.
- The step ceiling is 1.5 ps instead of 1 ps.
- Each segment measures one period after 0.6 ns instead of three, and holds 3.0 periods of an
  estimate scaled from a short run of band 0 instead of four periods of the slowest corner.
  Against a 1 ps run whose segments settled for 2.5 ns and held eight periods (tt 25 C, 0.15 V),
  one period after 0.6 ns is within 0.018% of the settled period in every band. After 0.5 ns it
  is off by up to 0.15% (band 1).
- The supply step runs and the AC run are made only at ss, the corner that holds those figures.
  The deck knows it by the resistor spread of 1.2. At tt and ff the bench no longer prints
  supply_step_pct, s_ring, g_3ghz_per_v, f_band_3ghz_ghz and ring_ma_3ghz.

The sweep is now about 105 ns at ff 125 C, of which 38 ns is the 0.6 ns settling of 64
segments. An ss run adds three 10 ns supply runs, about 60 s of CPU.

Figures of the two decks on the same cells, within 0.06% in every band but the last at 0.45 V:

| figure | tt 25 C, first cut, old | new | ff 125 C, rework, old | new |
|---|---|---|---|---|
| f_low_ghz | 1.1151 | 1.1151 | 1.2700 | 1.2700 |
| f_high_ghz | 4.1343 | 4.1788 | 4.9493 | 4.9598 |
| overlap_min_pct | 58.09 | 58.39 | 55.00 | 55.15 |
| band 30 at 0.45 V (GHz) | 4.1022 | 4.1093 | | |

The old deck measured band 31 at 0.45 V short of its control voltage (below), which moves
f_high and the overlap of bands 30 and 31.

### Design failures

- The old deck stepped VCTRL from 0.15 to 0.45 V through its 1 kohm and 1 pF (1.44 ns at ss) and
  measured band 31 1.9 ns later, with VCTRL still about 45 mV short at tt and 80 mV at ss. It gave
  f_high 1.1% low at tt 25 C, 0.2% at ff 125 C and 2.8% at ss -40 C (3.436 against 3.531 GHz), and
  band 30 0.2% low at tt. The source is now driven to 0.75 V for ln 2 of the RC and then held at
  0.45 V, and VCTRL is within 0.03 mV of 0.45 V when band 31 is measured.
- A version that ran each window from its own operating point read the 0.45 V window 0.3 to 0.5%
  low (see the simulation notes), and restarting a stopped run from its own operating point moved
  later bands by 0.55%. The sweep is one run again.
- In ngspice's control language `let flo[seg_code[n]] = value` does nothing and says nothing, so
  a version sized the 0.45 V segments from an empty table and ran without end. An index must be a
  plain variable. `vector(n)` holds 0 to n-1, not zeros, and `@rctl[temp]` before the first
  analysis reads -273.15 C.
- With 2.3 periods a segment, the sign-off run at ff -40 C on the reworked ring failed at segment
  33 (band 30 at 0.45 V), whose second rising edge fell after the next segment's start, so the run
  gave no range figures. It failed the same way when run again. With 3.0 periods, which leave one
  whole period for an estimate up to 50% high, the same corner ran through (f_low 1.204 GHz,
  f_high 4.469 GHz, overlap 59.5%, vco bench at ff -40 C).
- The faster deck quoted in the rework section was an intermediate version. The run stopped after
  40 minutes most likely had the empty table above, and the two that ran through measured each
  window from its own operating point.

### Second cut

The last sign-off run spent 294 to 461 CPU s on each vco run, about 3800 s in all, against 180 s
planned for one run. We measured the deck of commit 737ed59 again beside other work on the machine
(load average 9 to 17 on 8 cores): ff 125 C took 549 CPU s and ss 125 C 616 s, and both gave the
sign-off run's figures to every digit printed. A time point cost 5 to 5.5 ms there, and nearly
every point sits at the step ceiling, so the cut is again in simulated time:

- A segment reads one period from its first crossing of half VDD_VCO, in either direction, to its
  third, instead of between two rising crossings. The ring's duty cycle is 48 to 50% (3 ns
  segments at ff 125 C and ss -40 C), so a whole period lies within 1.52 periods of the end of
  settling instead of 2. A segment holds 1.8 periods of the estimate instead of 3.0, which still
  leaves one period for an estimate up to 15% high (the worst seen is 5%). The log prints the
  least room left after a measured period, 0.24 to 0.38 periods in the runs below (0.26 at ff
  -40 C, where 2.3 periods on rising edges once failed).
- A segment settles for 0.35 ns instead of 0.6 ns. We ran 3 ns segments at ff 125 C and ss -40 C
  for the steps from band 0 to 1, 1 to 2, 7 to 8, 15 to 16 and 30 to 31 at 0.15 V and the reverse
  steps at 0.45 V, and compared one period read after the settling time with the mean period over
  the segment's last 1.3 ns. These runs used the bench's netlist of commit 737ed59 with a control
  section of their own and are not a bench of the project. The table gives the largest difference over the nine
  steps. The band steps of the present ring settle far faster than those of the first cut, and
  what is left after 0.35 ns is a slow tail that 0.7 ns does not remove either. A difference of
  0.026% moves the least overlap by about 0.1 point.

| reading | ff 125 C | ss -40 C |
|---|---|---|
| either edge, after 0.35 ns | 0.026% | 0.008% |
| either edge, after 0.6 ns | 0.022% | 0.005% |
| either edge, after 0.7 ns | 0.017% | 0.005% |
| rising edges, after 0.6 ns (deck of 737ed59) | 0.015% | 0.004% |

- The VDD run of the supply step is made where the row is judged: at ss 125 C, and at tt 25 C for
  a run of the typical corner alone (below). The VDD_VCO run and the AC run of the REG2 path are
  made at ss at every temperature, so ss -40 C and ss 25 C drop one supply run of three.
- A supply run measures ten periods from 2 ns and stops at 6.5 ns, instead of fifteen periods
  from 3.5 ns in 10 ns. In the three supply runs at ss 125 C (band 23, same control section as
  above) the ring ran within 0.006% of its frequency at 3.5 ns from 1.5 ns on, and windows of 6
  to 15 periods starting at 1.5 to 3.5 ns gave supply steps of 0.0059 to 0.0078%.

The sweep at ff 125 C went from 121 to 73 ns and at ss 125 C from 143 to 87 ns, and the supply
runs at ss 125 C from 30 to 19.5 ns. `.options klu` did not lower the cost of a point (5.5 ms
against 5.4 and 5.9 ms without it, ff 125 C under a changing load), so the deck keeps the default
solver.

All nine runs of commit 344244c, two at a time beside other work (load average 7 to 10 on 8
cores), `signoff sim signoff/dalrail.toml vco --corner C --at temp=T`, user and system CPU:

| run | CPU (s) | ceiling (ps) | least room (periods) | f_low_ghz | f_high_ghz | overlap_min_pct | band at 3 GHz |
|---|---|---|---|---|---|---|---|
| ss -40 C | 393 | 1.35 | 0.24 | 0.99083 | 3.6088 | 56.184 | 25 |
| ss 25 C | 382 | 1.5 | 0.31 | 0.98381 | 3.6962 | 56.930 | 24 |
| ss 125 C | 424 | 1.5 | 0.30 | 0.93129 | 3.7220 | 56.559 | 23 |
| tt -40 C | 378 | 1.15 | 0.28 | 1.1004 | 4.0373 | 56.674 | 20 |
| tt 25 C | 450 | 1.3 | 0.38 | 1.0919 | 4.1501 | 57.151 | 19 |
| tt 125 C | 354 | 1.5 | 0.37 | 1.0317 | 4.1761 | 56.328 | 19 |
| ff -40 C | 413 | 1.0 | 0.26 | 1.2392 | 4.5316 | 56.840 | 16 |
| ff 25 C | 393 | 1.1 | 0.35 | 1.2331 | 4.6685 | 57.094 | 15 |
| ff 125 C | 369 | 1.25 | 0.38 | 1.1669 | 4.7023 | 55.943 | 15 |

| figure, same runs | ss -40 C | ss 25 C | ss 125 C | tt 25 C |
|---|---|---|---|---|
| supply_step_pct | | | 0.00707 | 0.00486 |
| ring current at that band (mA) | 3.29 | 3.43 | 3.79 | 3.79 |
| g at that band (1/V) | 0.494 | 0.498 | 0.504 | 0.531 |
| S of the ring | +0.175 | -0.016 | -0.235 | |
| sh_reg2_db, 1, 3, 10, 30, 100 MHz | -56.9, -55.5, -55.2, -55.1, -54.4 | -75.8, -74.5, -74.3, -74.2, -73.0 | -49.2, -48.2, -48.1, -47.8, -48.5 | |

The runs are deterministic, so a moved figure comes from the deck. Against the deck of 737ed59 at
ff 125 C and ss 125 C, and the last sign-off run elsewhere:

- f_low is unchanged, since band 0 is read from the same start of the sweep.
- f_high moves by 0.02% or less (ff 125 C 4.7019 to 4.7023 GHz, ss 125 C 3.7222 to 3.7220 GHz),
  because band 31 at 0.45 V is read on another pair of edges.
- The least overlap rises by 0.11 point at ss 125 C (56.451 to 56.559%) and 0.15 point at ff
  125 C (55.796 to 55.943%), the worst of the nine. Each band is read 0.35 ns after its step, in
  the slow tail above, and so a little nearer to the band before it in the sweep: low after a step
  up at 0.15 V, high after a step down at 0.45 V. Both widen the overlap.
- The supply step at ss 125 C goes from 0.00728 to 0.00707%, inside the 0.0059 to 0.0078% that the
  measurement windows above give on the same runs. S goes from -0.2351 to -0.2348 and
  S x abs(H_REG2) at 1 MHz from -49.14 to -49.15 dB.

Every run is still above the 180 CPU s planned. Each one now simulates 60 to 75 thousand points
at 5 to 6 ms a point on this machine, against 100 to 120 thousand before. A point takes 3.05
Newton iterations, and 92% of its time goes to loading the devices (`rusage` after 2 ns at ff
125 C, no point rejected), so the solver leaves nothing to gain. The step ceiling, set by the
CKDIV edge, and the settling of 64 segments are what remains.

Two faults of the deck were mended on the way:

- The AC run of the REG2 path did not reach an operating point at ss -40 C, so the path was not
  printed there. The run now reads in the second bias and REG2 alone (REG2 note, design
  failures), and the path is printed at -40 C as at 25 and 125 C.
- `--corner` and `--at` take the place of every row's corners and temperatures, so a run of the
  typical corner alone (`signoff sim signoff/dalrail.toml vco --corner tt --at temp=25`, the first
  step of `make typical`) judges the supply-step row at tt 25 C, where the deck printed no figure.
  The lock that holds the row at ss 125 C does not change this: the deck of 737ed59 at ff 125 C
  ended with the row not measured. The deck now makes the VDD run at tt 25 C, and that run met all
  four rows (supply step 0.00486%).

### Third cut

After the second cut every vco run still took 354 to 450 CPU s. Nearly every time point sat at
the step ceiling and 92% of a point went to loading the devices, so a run cost the simulated time
over the ceiling times the number of devices. The third cut (commits 9f03685 and c74b2c1) works
on the last two:

- The nine logic-pin drivers (18 BSIM-CMG devices) are sources behind the driver's on-resistance.
  We measured it at tt with 0.7 V of gate drive: 3.6 kohm for a 2-fin PMOS (EN, held high) and
  2.6 kohm for a 2-fin NMOS (FS, held low). A band line is high in some segments and low in
  others, so it takes the larger of the 4-fin values, 1.8 kohm (PMOS) against 1.3 kohm (NMOS).
  The pins hold still or step between segments, so the resistor is all of the inverter that the
  ring sees.
- The ring drives outbuf's input stage and level shifter alone, with their sizes and wire loads
  (since commit 6528deb as the cell outbuf_front, below). The rest of outbuf (42 devices, CLK_EN
  and RSTB with it), the divider clock load and the spine stage are left out. Their full-swing
  edges set the old ceiling (4.5 steps a CKDIV rise) and no figure reads them. With band 16 at
  0.30 V and a 1 ps ceiling at tt 25 C, the ring ran at 2.73285 GHz with either deck and drew
  3.50344 mA with the deck of 4779704 against 3.50343 mA. The deck holds 148 devices instead of
  212.
- The sweep's ceiling is 1/400 of the period of band 0 at 0.15 V, which gives about 100 steps a
  period at the top of the range at every corner (2.0 ps at ff -40 C, 2.65 ps at ss 125 C). The
  band 0 run that measures it runs at 2 ps and holds 2.5 periods of 0.95 GHz instead of 3.0.
- The supply runs keep a ceiling of 1.5 ps, because the supply step is a difference of about
  0.007% between two runs. The table gives it at ss 125 C (band 23 at 0.30 V, this deck's netlist
  with a control section of its own, not a bench of the project).

| ceiling (ps) | 0.75 | 1.0 | 1.5 | 2.65 |
|---|---|---|---|---|
| supply step, ten periods from 2 ns (%) | 0.00698 | 0.00704 | 0.00710 | 0.00544 |
| supply step, fifteen periods from 2.5 ns (%) | 0.00704 | 0.00696 | 0.00692 | 0.00621 |

A larger ceiling stops the run with a step too small at node vreg, wherever outbuf is cut. On the
first 20 ns of the sweep with this deck, ff -40 C ran through at 3 ps and stopped at 14.4 ns at
4 ps, and with the level shifter also left out 4 ps stopped at 0.09 ns. At ss 125 C and tt 25 C
4 ps ran the 20 ns. The rule's ceiling is half of what stopped at ff -40 C and two thirds of
what ran through at ss 125 C.

A band end read at the rule's ceiling is 0.02 to 0.03% lower on average than at 1.0 ps, with an
rms scatter of 0.02% and at most 0.12% (band 28 at 0.45 V, ff -40 C). This is the spread of a
single period read on a coarser grid. Moving the windows alone at the same ceiling (ff 25 C, where
the mended band 0 run below shifted the schedule) moved band ends by up to 0.074% and f_high by
0.028%. On the rows' figures:

| figure | ff -40 C, 1.0 ps | ff -40 C, 2.0 ps | ss 125 C, 1.0 ps | ss 125 C, 2.65 ps |
|---|---|---|---|---|
| f_low_ghz | 1.23935 | 1.23953 | 0.931189 | 0.931241 |
| f_high_ghz | 4.53145 | 4.53145 | 3.72259 | 3.72148 |
| overlap_min_pct | 56.829 | 56.858 | 56.562 | 56.559 |
| CPU (s) | 162 | 75 | 231 | 140 |

The 1.0 ps runs are the deck of c74b2c1 with its sweep ceiling set by hand, outside signoff, at a
load average of 4.5 to 5.8.

All nine runs of commit c74b2c1, two at a time beside other work (load average 4.3 to 6.0 on 8
cores), `signoff sim signoff/dalrail.toml vco --corner C --at temp=T`, user and system CPU:

| run | CPU (s) | ceiling (ps) | least room (periods) | f_low_ghz | f_high_ghz | overlap_min_pct | band at 3 GHz |
|---|---|---|---|---|---|---|---|
| ss -40 C | 116 | 2.5 | 0.24 | 0.99109 | 3.6072 | 56.175 | 25 |
| ss 25 C | 96 | 2.5 | 0.31 | 0.98379 | 3.6940 | 56.928 | 24 |
| ss 125 C | 140 | 2.65 | 0.30 | 0.93124 | 3.7215 | 56.559 | 23 |
| tt -40 C | 85 | 2.25 | 0.30 | 1.1008 | 4.0347 | 56.704 | 20 |
| tt 25 C | 95 | 2.25 | 0.38 | 1.0919 | 4.1470 | 57.148 | 19 |
| tt 125 C | 69 | 2.4 | 0.36 | 1.0316 | 4.1742 | 56.320 | 19 |
| ff -40 C | 75 | 2.0 | 0.29 | 1.2395 | 4.5315 | 56.858 | 16 |
| ff 25 C | 88 | 2.0 | 0.32 | 1.2331 | 4.6651 | 57.098 | 15 |
| ff 125 C | 89 | 2.1 | 0.38 | 1.1669 | 4.7010 | 55.934 | 15 |

| figure, same runs | ss -40 C | ss 25 C | ss 125 C | tt 25 C |
|---|---|---|---|---|
| supply_step_pct | | | 0.00710 | 0.00536 |
| frequency at that band (GHz) | 2.9894 | 3.0095 | 2.9590 | 2.9793 |
| ring current at that band (mA) | 3.29 | 3.43 | 3.79 | 3.79 |
| g at that band (1/V) | 0.494 | 0.498 | 0.503 | 0.530 |
| S of the ring | +0.177 | -0.016 | -0.235 | |
| sh_reg2_db, 1, 3, 10, 30, 100 MHz | -56.8, -55.4, -55.1, -55.0, -54.3 | -75.8, -74.6, -74.3, -74.2, -73.1 | -49.2, -48.2, -48.1, -47.8, -48.5 | |

Against the nine runs of 344244c above:

- Every run takes 69 to 140 CPU s instead of 354 to 450 s. The load was lower this time (4.3 to
  6.0 against 7 to 10), and CPU time grows with it. The deck of 4779704 took 262 s at tt 25 C at
  a load of 6 to 8, against 450 s in the table above. The first nine runs of 9f03685, at a load of
  7.2 to 8.8, took 77 to 112 s with the supply runs at the sweep's ceiling.
- f_low moves by 0.034% or less and the least overlap by 0.03 point or less.
- f_high is 0.003 to 0.075% lower at every corner, because band 31 at 0.45 V is read on the
  coarser grid (table above) and in other windows.
- The band at 3 GHz is the same at every corner.
- The supply step at ss 125 C goes from 0.00707 to 0.00710%. At tt 25 C it goes from 0.00486 to
  0.00536%. That run now takes 1.5 ps instead of 1.3 ps, and the step at band 19 read 0.00501%
  (deck of 4779704) and 0.00524% (this deck) at 1.3 ps, and 0.00530 and 0.00542% at 0.75 ps, so
  the old figure was about 0.0004 point low on its grid. Both stay far under the 0.05% limit.
- S moves by 0.002 or less, S x abs(H_REG2) by 0.12 dB or less, g by 0.2% or less and the ring
  current by less than 0.1%.

The REG2 supply path is printed at ss -40 C as at 25 and 125 C, without a shunt on any node (run
above, S x abs(H_REG2) -56.8 dB at 1 MHz). The run at tt 25 C judged all four rows, the supply
step included, and ended with exit status 0, so `make typical` passes its first step. The
other seven runs end with the supply-step row not measured, as before, because `--corner` and
`--at` put every row at the run's own corner and the VDD run is made at ss 125 C and tt 25 C only.

The remaining cost is spread over the sweep (64 segments, 73 to 87 ns), the band 0 run and, at
ss, two or three supply runs at 1.5 ps. The 22 ns that the segments spend settling are the next
lever, at the price of the slow tail described in the second cut.

### Design failures of the third cut

- The first nine runs of 9f03685 gave no figures at ff 25 C and tt -40 C. ngspice's meas skips the
  points before from=, counts a crossing that falls between the first two points after it, and
  then returns the line through the second and third points. The time comes out several ps early
  (1.8 and 4.8 ps before the window there, 12 ps in a trial at 2.5 ps), and the check on the
  window start voided the segment. Where the early time still fell inside the window, the band
  end was simply wrong. The same nine runs held six such band ends, up to 0.13% off (band 21 at
  0.45 V, ss -40 C), and at ff 25 C the band 0 run read its period 0.03% long, which moved every
  window of the sweep. The deck of 4779704 was open to it too, less often at its finer grid.
  The deck now counts crossings from five steps before each window and takes the first one inside,
  in the band 0 run and the supply runs as well, so the misread crossing always falls outside.
- With the two inverters that the level shifter drives kept in the deck and loaded by their wire
  alone, their 2.4 to 5.8 ps edges stopped a 3 ps run at ff -40 C at 7.3 ns. itl4 = 40, gear and
  xmu = 0.4 did not help. The shifter now carries its own wire load alone.
- A first deck that kept the whole outbuf with source-driven pins did not reach its transient
  operating point at tt 25 C (band 16, 0.30 V, "timestep too small" at node vreg). It was not
  taken further, since the cut deck converges at every corner.

### Front end from the outbuf cell

The third cut first copied the input stage and the level shifter into the vco deck, and the drift
deck took the same copy. The mismatch bench reads the vco deck, so it held the copy too. A change
to those stages of outbuf would not have reached any of the three benches. Since commit 6528deb the
two stages and the wire loads of in_b and clk_ls are the cell outbuf_front, which outbuf
instantiates and the three benches instantiate alone, so the stages that load the ring have one
definition (output buffer note).

The cell holds the same devices and wire loads as the copy. The vco bench printed the same figures,
to the last digit, before (commit 680e772, with the copy) and after (6528deb), and the 150 measures
in its log at tt 25 C and the 198 at ss 125 C agree as well. The gate bench at tt, which holds
the whole of outbuf, printed the same figures too, and its log differs only in the name of the
node in_b (now xout.xfront.in_b). Each run was `signoff sim signoff/dalrail.toml BENCH --corner C
[--at temp=T]`, one thread, user and system CPU, two at a time beside other work:

| run | commit | CPU (s) | load average | f_low_ghz | f_high_ghz | overlap_min_pct | band at 3 GHz | its GHz | ring mA | supply_step_pct |
|---|---|---|---|---|---|---|---|---|---|---|
| vco, tt 25 C | 680e772 | 85.5 | 0.6 to 3.8 | 1.09192 | 4.14697 | 57.1475 | 19 | 2.97931 | 3.78728 | 0.00536305 |
| vco, tt 25 C | 6528deb | 87.8 | 3.0 to 3.5 | 1.09192 | 4.14697 | 57.1475 | 19 | 2.97931 | 3.78728 | 0.00536305 |
| vco, ss 125 C | 680e772 | 104.1 | 0.6 to 3.8 | 0.931241 | 3.72148 | 56.5594 | 23 | 2.959 | 3.7866 | 0.0071021 |
| vco, ss 125 C | 6528deb | 93.4 | 3.7 to 3.8 | 0.931241 | 3.72148 | 56.5594 | 23 | 2.959 | 3.7866 | 0.0071021 |

At ss 125 C both runs also gave S of the ring -0.234777 and S x abs(H_REG2) of -49.1527,
-48.2355, -48.0578, -47.8414 and -48.4572 dB at 1, 3, 10, 30 and 100 MHz. The gate bench at tt
gave 0 glitches, a shortest pulse of 47.806%, bands 19 and 3 at 2.977 and 1.525 GHz, the sampling
edge at 190.5 ps with a 1.96 ps window and 48.472 ps from IN to CLKOUT, in 101.5 CPU s (680e772,
load average 3.2 to 3.9) and 95.8 CPU s (6528deb, 3.7 to 3.8).

## Noise and supply rework

The model's characterisation of the first cut put random jitter at 6.45 ps rms at tt (limit 5 ps)
and deterministic jitter at 24.6 ps pp at ss for 10 mV pp on VDD (limit 12 ps). Three causes sat
in this block and the bias cell:

- The band switch gates were driven at 0.7 V from VDD. Their ripple moved the leg drains and the
  ring by 9% per volt at ss, which gave 26.5 ps pp alone and 0.058% of the 0.065% supply step.
- The NF filter resistor (1 Mohm, 2 pF) and the bias cell's IREF_VCO gate resistor (2.2 Mohm,
  1 pF) put their thermal noise on the DAC gate line (4.75 ps).
- The white noise of the DAC legs, the transconductor and the PB and NB diodes, each at a seventh
  of a stage source, was mirrored seven times into the stage sources (4.08 ps).

The changes are:

- Two inverters per band bit on VDD_VCO drive the switch gates. The switches are twice as wide per
  unit, so the leg drains sit at 0.175 V against 0.171 V before.
- NF is filtered by 125 kohm and 16 pF, and the bias cell's IREF_VCO gate by 750 kohm and 3 pF,
  both at their former poles (80 and 71 kHz). The ring's reference copy carries 33 uA instead of
  6.7 uA into a 25-fin diode, at the same density as the legs, so FS still charges the larger
  capacitor in about 140 ns (C V / I). The filter switch is 4 fins.
- The whole bias network is four times wider at the same density: DAC legs, control legs,
  switches, the transconductor (with Rv at 1.875 kohm), and the PB, NB and Npc devices. Every band
  keeps its current, and the mirror ratio into the stage sources falls from 7 to 1.75.

The added capacitance is 16 pF (14 pF in the ring, 2 pF in the bias cell), about 800 um2 at
20 fF/um2, and the design's total ideal capacitance goes from 1.084 to 1.100 nF. The ring draws
3.55 mA at tt (2.09 mA before), about 1.0 mW more from VDD through REG2.

Each attempt was characterised with `bench/model_noise.py` and `bench/model_supply.py` at tt 25 C
and ss 125 C (band 19 and 21, TRIM 23 and 26 as for the first cut), and jitter was computed with
the model's loop at N = 12 with the measured gain. Every jitter figure is an estimate from
simulated sensitivities and device noise.

| attempt | change | RJ tt (ps rms) | iref_vco, ring_bias at tt (ps) | DJ ss (ps pp) | band lines at ss (ps pp) | S x abs(H_REG2) ss, 1 and 10 MHz (dB) | ring current tt (mA) |
|---|---|---|---|---|---|---|---|
| 0 | first cut | 6.45 | 4.75, 4.08 | 24.6 | 26.5 | -47.9, -46.6 | 2.09 |
| 1 | band drivers on VDD_VCO | 6.44 | 4.75, 4.09 | 2.36 | 0.00 | -48.6, -47.3 | 2.09 |
| 2 | attempt 1, filters and line current | not run | | | | | |
| 3 | attempt 2, bias network four times wider | 3.14 | 1.82, 2.05 | 2.70 | 0.00 | -46.0, -44.9 | 3.55 |

Random jitter by source for attempt 3 (fs rms, 10 kHz to 125 MHz, TRIM 23 at tt and 26 at ss):

| source | tt | ss |
|---|---|---|
| ring | 1060 | 1175 |
| ring_bias | 2050 | 2215 |
| iref_vco | 1822 | 1430 |
| vref_reg2 | 765 | 899 |
| reg2 | 509 | 748 |
| pump, pump_bias, reg1 | 288, 189, 5 | 382, 579, 13 |
| filter resistor (model) | 472 | 533 |
| reference, divider | 62, 63 | 83, 108 |
| outbuf, outbuf_shared | 25, 26 | 44, 36 |
| total | 3137 | 3238 |

At ss the deterministic jitter of attempt 3 peaks at 7.7 MHz, of which REG2 into the ring gives
2.38 ps, outbuf 1.48 ps and the divider 0.70 ps. The band-line path is zero within the AC run's
resolution. With TRIM from the trim rule on the fast gain (22 at tt, 25 at ss) the figures are
3.23 ps rms and 2.74 ps pp. S x abs(H_REG2) loses about 2 dB against the first cut because REG2
now carries 3.55 mA, and it stays inside the -41 dB budget.

The largest random terms are now the bias network's own white noise and the IREF_VCO line. A
further halving of either would cost another doubling of the bias current or of the capacitors.

vco bench with attempt 3 (the bench's committed deck, with supply step and REG2 path, run on the
deck that `signoff sim` wrote for ss 125 C, 16 minutes of CPU):

| figure | ss 125 C | limit |
|---|---|---|
| f_low_ghz | 1.003 | at most 1.5 |
| f_high_ghz | 3.825 | at least 3.0 |
| overlap_min_pct | 56.0 | at least 25 |
| supply_step_pct | 0.010 | at most 0.05 |
| sh_reg2_db, 1 to 100 MHz | -54.8 to -53.5 | budget -41 |
| band nearest 3 GHz | 21 | |
| ring current at that band (mA) | 3.55 | |
| S of the ring | -0.13 | magnitude 0.3 |

The supply step at ss 125 C falls from 0.065% to 0.010%, so the band lines carried most of the
first cut's miss. A run of the bench's faster deck at tt 25 C on attempt 3 without the pin wire
loads below was stopped after 40 minutes of CPU in its second band sweep. With them, the faster
deck ran through at tt 25 C (f_low 1.102 GHz, f_high 4.187 GHz, overlap 57.6%, 229 s of CPU) and at
ff 125 C (1.270 GHz, 4.948 GHz, 54.0%, 205 s of CPU). The other corners and temperatures come from
the sign-off run.

### Design failure

With the band inverters in place, each band pin carried two fins of gate and nothing else. The vco
bench at ss 125 C then stopped with a time step too small at node b0 at 5.1 ns, in every retry.
A wire load on each of B0 to B4 inside the ring lets the same deck run through.

## Temperature slope and the centre replica

The controller keeps each N's band from cold start, so a band must reach its frequency inside the
control window at both temperature ends (held-band note). On the ring of the noise rework, bench
drift at ss gave -137 mV, because a band at 0.30 V ran 8.7% (band 4) to 12.5% (band 21) faster at
125 C than at -40 C.

### Cause

We split the slope with operating-point runs at ss of bias, REG2 and the ring's bias network, in
which the ring stages were replaced by a 300 ohm load on VDD_VCO and zero-volt sources were placed
in the branches of interest. These decks are not benches of the project. They were run on commits
ee58aca (before) and af9e277 (after). The frequencies come from bench drift at ss on the same
commits (runs build/drift_ss_base and build/drift_ss_k13). The band current is the PB diode's
current, and the stage sources carry 1.75 times that.

| at VCTRL = 0.30 V, ss, before | -40 C | 125 C | change |
|---|---|---|---|
| IREF pin current (uA) | 4.10 | 4.26 | +4.0% |
| IREF pin voltage (V) | 0.239 | 0.310 | |
| NG reference copy (uA) | 26.7 | 28.8 | +7.9% |
| transconductor current into NV (uA) | 54.7 | 94.0 | +72% |
| VDD_VCO (V) | 0.5548 | 0.5508 | -0.7% |
| band current, bands 4, 12, 24 (uA) | 328, 509, 775 | 391, 602, 909 | +19.2, +18.4, +17.4% |
| frequency, bands 4, 12, 24 (GHz) | 1.397, 2.029, 2.851 | 1.518, 2.265, 3.205 | +8.7, +11.6, +12.4% |

The band current rose by 17 to 19%, and about half of that was the transconductor. At a fixed
VCTRL its threshold falls when hot, so its current rose by 72%, and it carried 12.6% of a band's
current at -40 C. The other half came from the reference path. The IREF pin rose by 71 mV as the
Vsg of Np0 fell, which drew 4% more from the bias cell's sink, and the copy from Np0 to Np1 (both
40 nm long) gained another 3.8% because the drain voltages of the two devices cross over
temperature. At a constant band current the delay cells run 8.9% (band 4), 5.7% (band 12) and 4.2%
(band 24) slower at 125 C, which takes back part of the rise. REG2's level moved by 0.7%, which
with S below 0.3 is less than 0.2% of frequency.

### Change

- The transconductor is referenced to a replica at 0.30 V, and the centre current comes from a
  long copy of IREF, as described in the design section.
- Np0 and Np1 are 160 nm long, which cuts the rise of the reference copy from 7.9% to 4.6%. Np1
  has 42 fins instead of 40, so NF keeps its current.
- The replica's sink is 30% wider than its diode. The centre current then falls by 6% when hot,
  and the band current rises by 5.7 to 6.9%, which is about what the delay cells need.

| at VCTRL = 0.30 V, ss, after | -40 C | 125 C | change |
|---|---|---|---|
| IREF pin current (uA) | 3.98 | 4.11 | +3.1% |
| IREF pin voltage (V) | 0.179 | 0.216 | |
| NG reference copy (uA) | 26.9 | 28.1 | +4.6% |
| control current into NV (uA) | 68.2 | 64.2 | -5.9% |
| band current, bands 4, 12, 24 (uA) | 340, 526, 801 | 363, 559, 847 | +6.9, +6.4, +5.7% |
| frequency, bands 4, 12, 24 (GHz) | 1.439, 2.087, 2.926 | 1.413, 2.121, 3.028 | -1.9, +1.6, +3.5% |

Bench drift at ss now gives a least margin of +89.9 mV (held-band note). The slope that is left
comes from the delay cells, whose own slope depends on the band, while the current's slope is the
same for every band.

### Results

vco bench on commit af9e277, one run at each corner and temperature (runs build/vco2_ss,
build/vco2_tt and build/vco2_ff, 1077, 828 and 968 CPU s for the three runs of each corner). The
supply step, S, g and the ring current are printed at ss alone, and the REG2 path's AC run does not
reach an operating point at ss -40 C, as before.

| figure | ss -40 C | ss 25 C | ss 125 C | tt -40 C | tt 25 C | tt 125 C | ff -40 C | ff 25 C | ff 125 C | limit |
|---|---|---|---|---|---|---|---|---|---|---|
| f_low_ghz | 0.991 | 0.984 | 0.931 | 1.100 | 1.092 | 1.032 | 1.239 | 1.233 | 1.167 | at most 1.5 |
| f_high_ghz | 3.609 | 3.697 | 3.722 | 4.038 | 4.150 | 4.176 | 4.532 | 4.669 | 4.702 | at least 3.0 |
| overlap_min_pct | 56.1 | 56.9 | 56.5 | 56.6 | 57.1 | 56.2 | 56.8 | 57.0 | 55.8 | at least 25 |
| band nearest 3 GHz | 25 | 24 | 23 | 20 | 19 | 19 | 16 | 15 | 15 | |
| supply_step_pct | 0.013 | 0.016 | 0.007 | | | | | | | at most 0.05 at ss |
| ring current at that band (mA) | 3.29 | 3.43 | 3.79 | | | | | | | |
| S of the ring | +0.17 | -0.02 | -0.24 | | | | | | | magnitude 0.3 |
| g at that band (1/V) | 0.494 | 0.498 | 0.503 | | | | | | | near 0.5 |
| sh_reg2_db, 1 and 10 MHz | not run | -75.6, -74.2 | -49.1, -48.0 | | | | | | | budget -41 |

Against the worst figures of the last sign-off run, made before the change, f_low
goes from 1.270 GHz (ff 125 C) to 1.239 GHz (ff -40 C), f_high from 3.540 to 3.609 GHz (ss -40 C)
and the least overlap from 55.2 to 55.8% (ff 125 C). The worst f_low moves to the cold end because
a band now runs faster cold and slower hot than before. The gain g is that of the old path, since
the transconductor and its mirror are unchanged.

The change lowers the band current's sensitivity to VDD_VCO (relative change over relative
change, band 21 at ss, 0.70 to 0.74 before and 0.56 to 0.59 after in the operating-point runs), so
S moves toward the delay cells' own negative value. At ss 125 C it goes from -0.13 to -0.24, and
S x abs(H_REG2) from -54.8 to -49.1 dB at 1 MHz, still inside the -41 dB budget. The replica, its
mirror, Np2 and the divider draw about 0.2 mA more from VDD_VCO at ss (operating-point runs), and
the vco bench reads 3.79 mA at band 23 and 125 C. The two new capacitors add 8 pF, so the design's
total ideal capacitance goes from 1.100 to 1.108 nF.

The model bench's noise and supply characterisation was not run on this ring, so the random and
deterministic jitter rows still hold the figures of the noise rework. The replica and Np2 add two
sources of about the transconductor's own noise to the control line, and that line carries a
seventh of the band current. The loop bench and the cold-start bench were not run either. The
replica's gate divider settles with a 218 ns time constant at tt and has no FS switch.

### Design failures

- A first replica took its centre current from NF, through an NMOS sink at the transconductor's
  PMOS diode (PV). That node moves from 0.32 to 0.43 V over temperature, so both that sink and the
  copy from PV to NV changed their ratio, and the centre current still rose by 22 to 29% when hot
  (operating-point runs at ss only). The present replica subtracts at NV through a mirror of the
  same shape as the transconductor's, so the two ratio errors are alike and cancel.
- With the replica's sink equal to its diode and a 100-fin Np2 (commit cc4ff4b), the centre
  current rose by 9% when hot, like the IREF copy, and the band current by 7.7 to 9.0% (bands 24
  and 4). The upper bands still ran 5.1% faster at 125 C, and bench drift at ss gave +36.9 mV (run
  build/drift_ss_r1). The vco bench at ss and tt on that commit met every row (runs build/vco_ss
  and build/vco_tt, 1137 and 1088 CPU s). The wider sink brought the margin to +89.9 mV.
