# dalrail

dalrail is a clock PLL for the PHY of a wide stacked-memory interface. It synthesises 1.5 to
3.0 GHz (integer N = 6 to 12) from a 250 MHz reference on the ASAP7 0.7 V FinFET models, and it
carries its own regulators so that it stays quiet beside noisy logic: REG1 feeds the PFD and the
charge pump at 0.60 V, and REG2 feeds the ring oscillator alone at 0.55 V through a gate low-pass
that keeps the pass device's gate-source voltage quiet above the regulator's bandwidth. A small
controller in SystemVerilog starts the loop, calibrates a band and a pump trim for every N, flags
lock and loss of lock, and gates the output. The analog blocks are hand-made SPICE subcircuits for
ngspice, pre-layout, and a Python phase-domain model carries the loop's dynamics, noise and supply
paths from what the benches measure at each corner.

```
            VDD 0.7 V (noisy) ----+-----------------+--------------------------------+
                                  |                 |                                |
                bias --VREF,IREF (filtered)--> REG1 0.60 V (VDD_CP)      REG2 0.55 V (VDD_VCO)
                                                 |                            |
 REF --[refbuf]--> pfd --UP,DN--> pump --> filter --VCTRL--> ring --OUT--> outbuf --CLKOUT--> spine
                    | LDW                                      ^ BAND        |  ^ CLK_EN, RSTB
                 [ldwshift]  ^---FB-----------------[divider]<-|---CKDIV-----+  |
                    |        |                                 |                |
                    +--> controller (rtl/): BAND, TRIM, N, FS, PFD_EN, CLK_EN, LOCK, LOL, registers
```

## Results

Every figure comes from the schematic (hand-written SPICE with estimated wire loads, no layout),
from the model fed by schematic benches at the same corner, or for the controller from its routed
layout, as the run column says. The rows come from the whole sign-off run of `.ci/run` on a clean
clone of commit 56d5af4, which printed 25 of 25 specification items passed and 4 of 4 faults
caught. Random jitter and phase noise are estimates from simulated sensitivities and device noise.
The datasheet ([doc/datasheet.md](doc/datasheet.md)) carries every row with its margin, the power
by block and the plots.

| row | limit | result | run | status |
|---|---|---|---|---|
| whole loop locks at N = 12, 3.0 GHz | locked | locked and settled, trend -0.063 ps a cycle, mean offset -5.0 ps against -7.5 ps predicted, LDW high | loop, tt | met |
| whole loop locks at every corner | locked | locked and settled at ss 125 C (-12.9 ps against -13.0 ps predicted) and ff -40 C (-5.9 ps against -6.1 ps) | loop, tt, ss and ff | met |
| no CLKOUT edge before LOCK, controller RTL in the loop | 0 | 0 at every corner; LOCK 468, 300 and 296 ns after the preset release at tt, ss and ff (ss and ff start C1 at the lock voltage) | loop, tt, ss and ff | met |
| reference spur at 3.0 GHz | at most -35 dBc | -77.1 dBc at tt, worst -74.0 dBc at ss, from the settled window | loop, tt, ss and ff | met |
| power at 3.0 GHz, regulators included | at most 13 mW | 3.17 mW, of which the ring 2.68 mW and REG2's own 0.33 mW (power by block in the datasheet) | loop, tt | met |
| model against schematic, phase step | at most 20% | 5.93% at tt, 1.63% at ss, 5.53% at ff | loop, tt, ss and ff | met |
| lowest frequency, band 0 at 0.15 V | at most 1.5 GHz | 1.092 GHz at tt 25 C, worst 1.240 GHz at ff -40 C | vco, every corner and temperature | met |
| highest frequency, band 31 at 0.45 V | at least 3.0 GHz | 4.147 GHz at tt 25 C, worst 3.607 GHz at ss -40 C | vco, every corner and temperature | met |
| least band overlap | at least 25% | 57.1% at tt 25 C, worst 55.9% at ff 125 C | vco, every corner and temperature | met |
| least band overlap, 8 mismatch seeds | at least 25% | 49.8% (worst seed 7) | mismatch, tt | met |
| reference spur from pump mismatch, 8 seeds | at most -35 dBc | -62.4 dBc (worst seed 1, an upper-bound estimate) | mismatch, tt | met |
| supply step, 1%, VCTRL held | at most 0.05% | 0.0070% | vco, ss 125 C | met |
| band held from one temperature end to the other | VCTRL within 0.15 to 0.45 V | least margin 90.5 mV at ss, 56.9 mV at ff | drift, ss and ff | met |
| bandwidth after trim, N = 6 to 12 | 6 to 14 MHz | 9.27 to 9.90 MHz at tt, 8.97 (ff) to 10.61 MHz (ss) over corners | model, every corner | met |
| phase margin after trim, N = 6 to 12 | at least 50 deg | 62.0 deg at tt, worst 59.9 deg at ss | model, every corner | met |
| random jitter, 10 kHz to 125 MHz, 3.0 GHz | at most 5 ps rms | 3.63 ps rms (estimate) | model, tt | met |
| deterministic jitter, 10 mV pp on VDD | at most 12 ps pp (stretch 8) | 3.62 ps pp at 4.07 MHz, every supply-path edge at half its own rail, the detector's path on VDD_CP included | model, ss | met, stretch met |
| relock, N 6 to 12, band search included | at most 3 us | 2.14 us at tt, worst 2.20 us at ss | model, every corner | met |
| output gate glitches | 0 | 0 | gate, tt, ss and ff | met |
| logic bench cases and failures | at least 6, 0 failures | 16 cases, 0 failures | logic | met |
| controller's routed setup slack, slow and fast corners, 5% derate | at least 0 | 0.160 ns (slow), 0.291 ns (fast) | flow | met |
| controller's routed hold slack, slow and fast corners, 5% derate | at least 0 | 0.019 ns (fast), 0.053 ns (slow) | flow | met |
| controller's routing violations | 0 | 0 | flow | met |

The loop bench runs the controller's RTL in Icarus through d_cosim on every logic pin of the pll
but RSTB, from the last step of a relock search at N = 12, and counts the CLKOUT edges before LOCK.
Its band and whole-loop decks take a 2 ps step at ff, shorter than the divider clock's edge there,
because a step that spans that edge sets off a Newton runaway that ngspice does not recover from
(loop note).

The model's loop at each N takes that N's band, its measured gain and the pump current that its
TRIM gives at the corner. The relock figure takes the preset as the output resistance that the
model bench measures on the cell at the corner, with C1 following through R.

Block results against their first-cut targets:

| block | figure | target | result | run |
|---|---|---|---|---|
| bias | VREF | 0.40 V within 3% | 0.402 V, 0.396 to 0.404 V over corners and temperatures | block bench bias |
| REG1 | loop gain at 300 uA, ss 0.660 V, VREF +3% | at least 25 dB | 26.4 dB (24.9 dB at 1.5 times load) | block bench reg, ss |
| REG2 | dropout at 5 mA, ss 0.660 V, VREF +3% | regulates | 94 mV, loop gain 37.5 dB, phase margin 78 deg | block bench reg, ss |
| pump | Icp at the lock point and the chosen TRIM | TRIM x 2 uA | 47.3 uA at TRIM 23 at tt, 44.3 uA at TRIM 24 at ss, 56.5 uA at TRIM 23 at ff | loop, tt, ss and ff |
| PFD | static offset at zero charge | near -8 ps at tt | -7.5 ps at tt, -13.0 ps at ss, -6.1 ps at ff (predicted by the loop bench's own run) | loop, tt, ss and ff |
| LDW level-up | window at the controller's input | equal to the PFD's | equal within 1.4 ps, levels within 0.01% of the rails | block bench ldw, tt, ss and ff |
| ring | current at 3 GHz, S x abs(H_REG2) | 3.2 mW budget, -41 dB | 3.79 mA, -49.1 to -47.8 dB at ss 125 C (signoff sim of vco on the centre replica) | vco, ss 125 C |
| filter | R, C1, C2 as measured | 6 k, 22 p, 1 p | 6.0 k, 22.0 p, 1.0 p at tt | model, tt |
| divider | N = 6, 9, 12 at 1.2 and 4.5 GHz | exact | exact at tt, ss, ff | block bench divider |
| preset | VZ within 1 mV after a relock step, leakage into VCTRL, span between the two gain levels | before the PFD is enabled, small against the pump's, within 2% of VDD_CP/3 | 1.03 us worst (ss 125 C), at most 0.3 nA (1.2% of the pump's), at most 1.31 mV short (0.7%, ss 125 C with the passives at 0.8) | block bench preset, tt, ss and ff at -40 and 125 C, commit 4108881 |
| cold start | ring error when calibration starts, after FS, SETTLE_WAIT and two agreeing 1024-cycle counts | small against one search count and the 2% g estimate | within 0.011% at every corner and temperature end, no band moves, worst g error 0.95%, LOCK at N = 12 87.1 to 87.7 us after EN | block bench coldstart at tt 25 C and ss and ff at -40 and 125 C (commit 2e65ed0), and the model's cold start on those runs (commit 9c4a2b8) |
| controller | cold start to LOCK | calibrates every N | 86.7 us, every table entry valid | logic |

The tuning curves at tt (doc/tuning_tt.png, vco bench at tt 25 C), the lock transient with the
model's trajectory beside it (doc/lock_tt.png, loop bench at tt) and the phase noise by source at
3.0 GHz (doc/phase_noise_tt.png, model bench at tt, an estimate from device noise) are made by
doc/plots.py from the runs of `make typical`, or from a sign-off run's folders. Each block's design,
its results at every corner and the failures met on the way are in doc/notes/. The controller is
described in doc/controller.rst and the reviews of the plan and of the first loop are in
doc/design_review.rst.

## Register port

The port is synchronous to the reference: `addr` (4 bits), `wdata` (16 bits) and `we` are taken on
a rising edge, and `rdata` returns the register addressed on the previous edge. A write to an
unknown or read-only address, or a write of N outside 6 to 12, changes nothing and sets ERR. A
write of N or COMMAND during start-up, calibration or a relock search waits and is applied when it
ends.

| address | name | access | reset | bits |
|---|---|---|---|---|
| 0x0 | N | read, write | 12 | [3:0] N; a valid write relocks at the new N |
| 0x1 | COMMAND | write | 0 | [0] writing 1 recalibrates (start-up and calibration again, then a relock at N) |
| 0x2 | STATUS | read, write one to clear | 0 | [0] LOCK, [1] LOL sticky, [2] CAL_FAIL, [3] ERR sticky, [4] CAL_DONE, [5] BUSY, [6] PENDING |
| 0x3 | BAND | read | 16 | [4:0] band now |
| 0x4 | TRIM | read | 21 | [4:0] pump trim now (TRIM x 2 uA) |
| 0x8 to 0xE | TABLE | read | 0 | one entry a N from 6 (0x8) to 12 (0xE): [4:0] BAND, [9:5] TRIM, [10] valid |

## Open points

- A cold start holds FS as the controller does, until two short counts of the ring agree. The
  model's cold start on the ring's measured start and drift at five corners and temperatures
  starts calibration with the ring within 0.011% and locks at every one (coldstart note). The
  model bench's own cold start takes the present ring's start and drift at each corner and
  releases FS on the coldstart deck's edge at tt, ss and ff.
- Every sign-off row still holds with every wire load doubled to 0.30 fF, at every corner and
  temperature where it is judged ([doc/wire_loads.md](doc/wire_loads.md), `make wireloads`, runs
  on commits 1faebec, f9f4f82 and ae6ea87). The largest moves are the mismatch spur (-62.4 to
  -61.2 dBc), the reference spur at ss (-74.0 to -73.0 dBc) and the supply step (0.0071 to
  0.0086%). The run found two faults of the benches, both mended before the table was made: the
  disabled preset's operating point in the loop bench's charge deck at ff, and a stage snapshot of
  the ring's noise run that converged far off the rails (noise note).
- The crossings of each block's shortest bench are in [doc/notes/crossings.md](doc/notes/crossings.md).
  Every row holds there that a bench could judge. signoff sim refuses the passive conditions for
  benches whose own deck holds no scaled resistor, so `make passives` runs the bias, pump and pfd
  decks there with ngspice directly. The vco bench's first operating point at ss -40 C with the
  passives at 0.8 converges since its deck gives IREF_VCO a start value.
- The supply-rejection sweep ([doc/supply_rejection.md](doc/supply_rejection.md), `make rejection`)
  runs the model at ss 125 C with a 10 mV pp sine on VDD from 100 kHz to 200 MHz. With the
  regulators in, the worst deterministic jitter is 3.62 ps pp at 4.07 MHz. With each regulator
  modelled out (its rail tied to the ideal supply, the ring's and pump's sensitivities at their
  rails kept), it is 198.3 ps pp at 3.36 MHz, 34.8 dB more, and 34.7 dB more at 4.07 MHz. The
  benefit falls to 15.1 dB at 200 MHz (run on commit 891cbef, build/rejection_ss, 198 CPU s).
- The whole transistor loop at ss with the same sine (`make rejection_loop`, commit 0f42947, 1689
  to 2912 CPU s a run) moves CLKOUT by 3.57, 2.86 and 1.26 ps pp at 2.5, 10 and 50 MHz. The model
  gives 3.51, 2.98 and 1.18 ps pp there, 1.5% below, 4.1% above and 6.4% below the transistors.
  That is still outside the fit's error of 0.01 to 0.02 ps at every tone, and the cause of what
  remains was not found. Before the model bench read every supply-path edge at half of its own
  rail, it read CLKOUT at the mid level of its whole wave and gave 2.84, 3.01 and 1.85 ps pp
  (supply rejection note).
- The controller goes through the stock OpenROAD flow on ASAP7 with no violation and positive slack
  at both corners (controller note, section Layout). Its layout has no LVS, because the flow's
  `make lvs` fails as installed, and the kit's DRC deck was not run on its GDS.

## Release state

`signoff run signoff/dalrail.toml --release` on a clean clone of commit cd3167f printed `SIGNOFF
PASS`: the lock passed, 25 of 25 specification items and 4 of 4 faults, the layout fault among
them, and liberty, logic, arcs, reference, rebuilt and goals had nothing to judge in a
configuration of kind models. It ran for about an hour of wall time beside other work on 8 cores,
and its CPU time was not recorded. The later commits up to 56d5af4 change the vco deck's first
guess, the model bench's cold-start inputs and the documents. The whole `.ci/run` of 56d5af4 met
the same rows, with the figures of the vco and mismatch benches, which share the vco deck, moved by
at most 0.9% of their value (the supply step from 0.00710 to 0.00704%) and every other row's
figure unchanged.

Every row of the specification is met, so no row of it stands in signoff/pending. What the list
still holds are the project's own open points, which signoff does not judge: the `tool:` row on
the passive spread of the bias, pump and pfd benches, the transistor loop's supply tone against the
model (within 1.5 to 6.4%, outside the fit's error), and two temperature ends at which the model
bench does not run through (ss -40 C and ff 125 C, neither of them a sign-off corner).

## Running it

Two commands cover the usual work. The first runs the main job at the typical corner (the vco
bench, the whole transistor loop and the model bench) and makes the plots. The second runs the
unit tests and the whole sign-off, which is what CI runs.

```
make typical
make check
```

`make typical` on a fresh clone of commit c620de5 with an empty HOME ran through in 37 minutes of
wall time (2196 CPU s) and made the three plots.

Both make their own Python environment first (a venv under build/ with the pinned packages of
requirements.txt: NumPy, SciPy, Matplotlib, pytest and cocotb). `make check` needs `signoff`, the
project's sign-off tool, on the PATH, with ngspice 45, Icarus Verilog and the ASAP7 kit under
`$PDK_ROOT`. Its last line is the verdict: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything that failed is listed in `signoff/pending`, which `make check` prints first. The
blocks' own benches outside CI are `make reg`, `make bias`, `make startup`, `make coldstart`,
`make pump`, `make pfd`, `make ldw`, `make divider` and `make preset`; `make wireloads` reruns every sign-off
bench with every wire load doubled. `make rejection` runs the supply-rejection sweep on the model at
ss, and `make rejection_loop` the whole transistor loop with a supply tone at three frequencies (49
minutes of wall time, three runs side by side). `make bandsweep` calibrates the controller's RTL on the tt band
table scaled from 0.83 to 1.25 in 85 steps and compares every entry with the model's (controller
note, logic bench). `make passives` runs the bias, pump and pfd benches with ngspice
alone, with the passive spread set against the process, because signoff does not take res_scale
for a deck whose resistors sit in its cells (crossings note).

`make cost` projects the whole CI run (install, unit tests, every sign-off bench at every corner
and temperature, and each fault's reruns) from CPU times that it measures by running each of them
once, so it costs as much as a sign-off. It prints every job with its CPU minutes, judges the total
against 180 CPU minutes, the controller's flow and its fault included, and gives the wall time on
2 and on 8 cores. The last whole `.ci/run` on a clean clone (commit 56d5af4, empty HOME, 8
cores) took 51.4 minutes of wall time and 174.7 CPU minutes (user 10305 s, system 176 s), of which
the specification's rows took 34.9 minutes of wall time and the four faults 15.4. Its first quarter
of an hour ran beside a release run's faults on the same machine, which raises the CPU time of the
runs that share it (a vco run takes 69 to 140 CPU s with the machine loaded or not), and it was not
repeated on an idle machine. Within it,
the controller's flow costs about 880 CPU s (830 s user and 50 s system on commit 3c6be7b, detailed
routing about 520 s of it), and its layout fault as much again, because the fault must route
completely to show its slack. On 2 cores the run projects to about 88 minutes of wall time, within
the 95 that the CI machine allows. The loop bench at tt, ss and ff is the largest part, and ff
costs most a nanosecond because its decks take a 2 ps step.

`make flow` runs the controller through the stock OpenROAD flow in build/flow and renders
doc/controller_layout.png from its routed GDS with the klayout module of `$PYTHON_EXE`.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one block a file (each a leaf but outbuf, which holds `outbuf_front`), and `pll.sp`, the top that connects them |
| rtl/ | the controller, one SystemVerilog module a file, `ctrl` at the top |
| flow/ | the controller's inputs to the stock OpenROAD flow (configuration, constraints, pin placement) and its timing script |
| bench/ | ngspice decks of the benches, the loop and model bench scripts, the logic and flow benches, the cost projection and the behavioural blocks |
| dalrail/ | the phase-domain model, the Python measurement code (edges, lock, settling, spur, power) and the ngspice runner |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests of the model and the measurement code, the cocotb cases and the Icarus reset test, test cases and planted faults |
| doc/ | the controller's note, the design review, design notes, plots with their generator |
