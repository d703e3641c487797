# VCTRL preset

## Design

The preset holds VCTRL at a third, a half or two thirds of VDD_CP while the controller searches
for a band and counts the gain, which is 0.20, 0.30 and 0.40 V on REG1's 0.60 V. It drives VCTRL
only, and C1 follows through the filter's R. When EN is low the output is open and the filter
holds VCTRL on its own, so the cell is off in lock.

A ladder of six 200 kohm resistors from VDD_CP to VSS gives the three levels. SEL0 and SEL1 are
inverted twice on VDD_CP, and minimum transmission gates pass one tap to the amplifier's input.
Code 0 takes the half tap through two gates in series, code 1 the third, and codes 2 and 3 the two
thirds tap. The gates load only a gate, so their size does not matter.

The amplifier is a symmetrical OTA in unity gain. Its pair is slvt NMOS (12 fins a side), so that
the tail keeps most of its current with 0.19 V at the input on a 0.582 V rail. The slvt PMOS loads
are copied six times to the output, directly on the source side and through an NMOS mirror on the
sink side. The 10 uA tail gives 30 uA in each output branch at rest and up to 60 uA in one
direction while C1 charges through R. 1/Gm sets the output resistance, 1.6 to 2.9 kohm over the
corners.

Each output device reaches VCTRL through an rvt series switch. With EN low, the node between the
source device and its switch is pulled to VSS and the node on the sink side to VDD_CP. Each switch
then has its gate beyond both of its terminals, which brings the leakage into VCTRL down to pA at
25 C. The tail copy is cut by a PMOS switch. IREF (5 uA from the bias cell's IREF_PRE sink) and the
ladder keep flowing, so the cell draws about 5.5 uA from VDD_CP when disabled. Switching IREF would
make the bias cell's shared sink line jump at every enable.

The mirror nodes carry 100 Mohm park resistors, and the switch and select nodes carry 10 to 20 fF.
Neither is needed by the circuit. The kit's transient stopped at the enable and code edges without
them (see the design failures).

| port | direction | function |
|---|---|---|
| VDD_CP | supply | REG1 output, 0.60 V |
| VSS | supply | ground |
| EN | in | enable (PRE_EN), active high, 0.7 V levels |
| SEL0, SEL1 | in | level code (PRE_SEL), 0.7 V levels |
| IREF | in | bias current, drawn by the bias cell's IREF_PRE sink |
| VCTRL | out | to the filter's VCTRL node, open when EN is low |

| PRE_SEL | level | at VDD_CP 0.60 V |
|---|---|---|
| 0 | VDD_CP / 2 | 0.30 V |
| 1 | VDD_CP / 3 | 0.20 V |
| 2, 3 | 2 VDD_CP / 3 | 0.40 V |

The levels follow VDD_CP, so an error of REG1's output moves the span between the two gain counts
by the same share.

## Testbench

Block testbench preset (bench/preset.sp, `make preset`). The preset runs on a bench VDD_CP of
0.582 V, REG1's trough, and takes IREF_PRE from the bias cell on the bench VDD. It drives the
filter cell alone. The run starts settled at code 0, steps to code 1 at 50 ns and to code 2 at
2.05 us, and is disabled from 4.05 to 4.25 us before it comes back at code 0, as a relock starts
from the lock voltage. The control inputs come from 200 ohm sources with the corner's edges.

- Settling is the last time VCTRL or VZ stands more than 1 mV from its value at the end of the
  step, counted from the SEL or EN edge.
- The early error is VCTRL's distance from its end value 16 ns after the step, when the
  controller's first count begins.
- The level error is VCTRL at the end of each step less its share of VDD_CP.
- The output resistance is read from the same steps. Once VZ is within 5 mV of its end value,
  VCTRL stands off its own end value by the divider of the output resistance against R.
- The leakage is the current that the disabled cell puts into VCTRL with VCTRL held at 0.15 V and
  at 0.45 V, positive into VCTRL.
- The on current is the VDD_CP current at the end of the run, the peak is the largest during the
  steps, and the off current is taken with the cell disabled.

## Results

Block testbench preset at commit 39a1882, one run a corner and temperature (`signoff sim
bench/blocks.toml preset --corner C --at temp=T`, folders build/mine/preset_tt_i, _ss_i, _ff_i and
_tt25_i). Each run took 3 to 5 CPU seconds. Settling is the slowest of the three steps, and the
early error and the output resistance are the largest. Leakage is positive into VCTRL.

| corner, temperature | VZ settling (ns) | VCTRL settling (ns) | early error (mV) | level error low / mid / high (mV) | output resistance (kohm) | leakage at 0.15 / 0.45 V (pA) | VDD_CP on / peak (uA) | VDD_CP off (uA) |
|---|---|---|---|---|---|---|---|---|
| tt 25 C | 886 | 626 | 49.5 | 0.26 / -0.71 / -2.00 | 1.99 | 0.93 / -12.4 | 43.5 / 55.2 | 5.64 |
| tt -40 C | 858 | 583 | 45.2 | 0.17 / -0.24 / -0.81 | 2.12 | 0.31 / -11.3 | 40.7 / 53.1 | 5.49 |
| tt 125 C | 922 | 676 | 53.7 | 0.33 / -2.11 / -5.55 | 2.07 | 53.3 / -230 | 48.4 / 59.3 | 7.30 |
| ss -40 C | 1231 | 886 | 58.6 | 0.31 / -0.02 / -0.60 | 2.89 | 0.32 / -8.4 | 33.4 / 44.0 | 4.56 |
| ss 125 C | 1320 | 981 | 66.7 | 0.60 / -1.79 / -5.32 | 2.59 | 33.4 / -176 | 39.6 / 48.4 | 5.99 |
| ff -40 C | 549 | 374 | 36.9 | 0.05 / -0.42 / -1.00 | 1.59 | 0.26 / -16.2 | 51.1 / 66.3 | 6.86 |
| ff 125 C | 590 | 433 | 45.5 | 0.20 / -2.28 / -5.70 | 1.63 | 77.0 / -295 | 61.0 / 74.3 | 9.13 |

Crossings, same commit: ff at 125 C with a 0.665 V VDD (on the bias cell) and ss at -40 C with
0.735 V give the figures of their own corner and temperature to within 0.1 mV, 1 ns and 0.1 pA.
ss at 125 C with res_scale and cap_scale at 0.8 (passives against transistors) gives 634 ns for VZ,
a level error of -7.2 mV at the high level, 2.17 kohm and 33 / -176 pA.

The slowest step is always the 0.19 V step from the low to the high level, which only calibration
makes. A relock steps the preset from the lock voltage to the mid level, at most 0.15 V. The
testbench's step of that kind (from the high level after 200 ns disabled) settles VZ within 1 mV
in 1136 ns at ss and 125 C and in 476 to 789 ns at tt and ff. The band search and the neighbour
count take 408 reference cycles (1.63 us), so VZ stands within 1 mV of the mid level before the
PFD is enabled at every corner.

VCTRL follows VZ through the divider of the output resistance against R. The early error is
therefore close to the step times Rout/(R + Rout), a quarter of the step or a little more, and it
decays with (R + Rout) C1, about 175 ns at tt. A relock step of 0.15 V leaves VCTRL about 37 mV off
at the start of the first band count, which is 2% of frequency on a band gain of 0.6 per volt. The
first search step moves the band by half the range, so it is not decided by this error, and the
model takes the same divider into account.

The leakage stays below 0.1 nA into VCTRL and 0.3 nA out of it at every corner. The pump's own
leakage with both switches off, read from a private copy of the pump testbench without its node
shunt (TRIM 21, VDD_CP 0.582 V), is 2.1 nA and -1.3 nA at tt and 25 C, 0.8 to 1.4 nA in size at
-40 C, and 39 to 73 nA at 125 C. The preset's leakage is at most 1.2% of the pump's at the same
corner, temperature and VCTRL. Its share of the static offset is at most 0.3 nA over 44 uA of pump
current in a 4 ns period, under 0.03 ps.

The level error is below 1 mV at -40 C and grows to -5.7 mV at the high level at 125 C. It is an
offset of the amplifier, whose copies and diodes sit at different drain voltages at the ends of
the range. Mirror devices of twice the length (80 nm) gave -5.8 mV at tt and 125 C as well. The
rvt series switches drop about 0.1 V at rest, and switches of 24 fins in place of 8 brought the
error to -4.6 mV at ff and 125 C but tripled the leakage (0.89 nA out of VCTRL), so we kept 8. At
125 C the span between the two gain levels is therefore 3% short of a third of VDD_CP.

## Model

The model bench characterises the preset at each corner in a short deck (bias, REG1, the preset
and the filter as the loop has them). The preset steps the filter from 0.30 to 0.20 V and then to
0.40 V, and the output resistance comes from the same divider as in the testbench, with the
filter's R that the model bench measured at that corner. The largest of the two steps is passed to
the cycle-step model in place of the 1 kohm it assumed, both for calibration and for the relock.

Model bench at tt, before the change with the assumed 1 kohm (commit ee58aca, the project's
configuration, build/mine/model_tt_before, stopped after the relock figure) and after it (commit
a26ecd2, build/mine/model_tt_final, 280 CPU seconds, of which 2.9 for the preset deck). The second
run needs the preset in the configuration's library and in the model bench's cells, and used a
private copy of the configuration with both added.

| figure | 1 kohm assumed | measured preset |
|---|---|---|
| preset output resistance | 1 kohm | 1.851 kohm (1.851 at 0.20 V, 1.501 at 0.40 V) |
| relock, N 6 to 12 | 2.216 us | 2.236 us |
| trim at N 8, 10, 12 | 20, 21, 22 | 21, 22, 23 |
| band at N 8 | 8 | 7 |
| bandwidth after trim | 9.447 to 9.673 MHz | 9.497 to 9.985 MHz |
| least phase margin | 62.11 deg | 61.97 deg |

The higher resistance leaves VCTRL further from the preset level at the start of each 1024-cycle
gain count, so the counts give a lower gain and the trim rule picks a code one higher at three of
the seven N. The search at each N starts right after the count at 0.40 V, and at N 8 it settles
on the band below, most likely for the same reason.

Model bench with the measured preset at each corner, commit 39a1882's circuit (a26ecd2 for tt),
folders build/mine/model_tt_final, model_ss_final and model_ff_after. The corners run at their own
temperature (tt 25 C, ss 125 C, ff -40 C).

| corner | preset at 0.20 / 0.40 V (kohm) | relock, N 6 to 12 | bandwidth after trim | least phase margin | CPU (s) |
|---|---|---|---|---|---|
| tt | 1.851 / 1.501 | 2.236 us | 9.497 to 9.985 MHz | 61.97 deg | 280 |
| ss | 2.444 / 2.230 | 1.948 us | 9.972 to 10.943 MHz | 59.51 deg | 201 |
| ff | 1.436 / 1.023 | 2.172 us | 9.063 to 9.476 MHz | 60.23 deg | 260 |

The relock stays under the specification's 3 us at every corner, and the bandwidth and phase
margin stay inside their limits.

## Design failures

- The first cut switched the ladder off with EN. Its taps then rose to VDD_CP while the cell was
  disabled, so the amplifier's input stood at 0.58 V at the enable edge. The ladder now stays on
  (0.5 uA).
- At the enable edge the transient stopped with "timestep too small" at tt and 25 C. The PMOS
  that parked the load diodes kicked their gates to 0.72 V, above VDD_CP, as the tail came back.
  20 fF from each load gate to VDD_CP cured tt and 25 C, but tt and -40 C still stopped at the
  same edge. Without park devices on the mirrors it ran at tt, and ff and -40 C then needed 20 fF
  on the two switch nodes as well.
- The crossings stopped in the same way. At ff, 125 C and a 0.665 V VDD the code edge from low to
  high stopped until the amplifier's input had 10 fF. At ss, -40 C and a 0.735 V VDD the enable
  edge stopped until the mirror nodes had 100 Mohm park resistors, and tt and -40 C then stopped at
  the code edge until the two nodes between the select gates had 10 fF. Every one of these stops
  named the bias cell's EN net as the trouble node, whose voltage never moved. We found no circuit
  reason and treat them as the kit's numerical weakness at switching edges, as in the bias note.
- The first output switches were lvt, and at 125 C the disabled cell leaked up to 1.6 nA out of
  VCTRL at 0.45 V (ff) and 0.53 nA into it at 0.15 V. The PMOS switch then has its gate only 0.13 V
  above VCTRL. rvt switches brought this to 0.3 nA and 0.08 nA.
- The output resistance was first read from two DC operating points with 2 uA drawn from and
  pushed into VCTRL. The points at the high level failed with NaN in the bias cell at tt, and with
  a wider input pair one of them converged to a state that gave -22 kohm. The testbench and the
  model bench now read the resistance from the settling steps, which need no extra operating
  point.
- A series switch first opened IREF when the cell was disabled, which pulled the IREF_PRE node to
  VSS and made it jump by 0.28 V at every enable. That sink shares its gate line with the
  regulators', the pump's and the ring's sinks, so IREF now keeps flowing and only the tail copy is
  switched.

## Open points

- The level error at 125 C (-5.3 to -5.7 mV at the high level, -7.2 mV with the passives low at
  ss) makes the span of the two gain counts 3 to 4% short. The ladder also passes REG1's own error
  to the span. Both bias the controller's gain estimate, whose budget is 2%.
- The output resistance (1.6 to 2.9 kohm) leaves VCTRL a quarter of each step away from its level
  for the first count. A lower resistance needs more current in the output branches or a second
  gain stage.
- The cell is not yet in spice/pll.sp or in the loop bench. No mismatch run was made.
