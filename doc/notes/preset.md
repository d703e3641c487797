# VCTRL preset

## Design

The preset holds VCTRL at a third, a half or two thirds of VDD_CP while the controller searches for
a band and counts the gain, which is 0.20, 0.30 and 0.40 V on REG1's 0.60 V. It drives VCTRL only,
and C1 follows through the filter's R. When EN is low the output is open and the filter holds VCTRL
on its own, so the cell is off in lock.

A ladder of six 200 kohm resistors from VDD_CP to VSS gives the three levels. SEL0 and SEL1 are
inverted twice on VDD_CP, and minimum transmission gates pass one tap to the amplifier's input. Code
0 takes the half tap through two gates in series, code 1 the third, and codes 2 and 3 the two thirds
tap. The gates load only a gate, so their size does not matter.

The amplifier has two stages and works in unity gain. The first stage is an slvt NMOS pair (12 fins
a side, 10 uA tail), wide so that the tail keeps most of its current with 0.19 V at the input on a
0.582 V rail. Its load is an slvt PMOS mirror with the diode on the feedback side, and the mirror's
copy makes the high-impedance drive node. The drive node sets the gate of the source device, an slvt
PMOS of 30 fins. The sink device is a sixfold copy of the feedback side's current through a PMOS
copy and an NMOS diode. It follows the feedback input at once, which gives the loop a fast path past
the drive node. 0.15 pF from the drive node to the source device's drain compensates the loop.

In balance the source device runs at the density of the feedback diode, so the drive node sits at
the diode's voltage and the first stage has no systematic offset of its own. A drain voltage of the
output devices that differs from their diodes' only moves the drive node, and that reaches the input
divided by the first stage's gain. The loop gain at DC is 35 to 78 dB, and it crosses over at 45 to
106 MHz with 83 deg or more of phase margin and 25 dB or more of gain margin.

The loop holds the amplifier's own output node (OUT) at the level. OUT reaches VCTRL through 1 kohm,
so the cell is a source of about 1 kohm while C1 charges, and at the end of a step no current flows
and VCTRL equals OUT.

Each output device reaches OUT through an rvt series switch. With EN low, the node between the
source device and its switch is pulled to VSS and the node on the sink side to VDD_CP. Each switch
then has its gate beyond both of its terminals, which brings the leakage into VCTRL down to pA at 25
C. The drive node is parked at VDD_CP by a PMOS switch, so the source device is off. The tail copy
is cut by a PMOS switch. IREF (5 uA from the bias cell's IREF_PRE sink) and the ladder keep flowing,
so the cell draws about 5.5 uA from VDD_CP when disabled. Switching IREF would make the bias cell's
shared sink line jump at every enable.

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

The levels follow VDD_CP, so an error of REG1's output moves the span between the two gain counts by
the same share.

## Testbench

Block testbench preset (bench/preset.sp, `make preset`). The preset runs on a bench VDD_CP of 0.582
V, REG1's trough, and takes IREF_PRE from the bias cell on the bench VDD. It drives the filter cell
alone. The run starts settled at code 0, steps to code 1 at 50 ns and to code 2 at 2.05 us, and is
disabled from 4.05 to 4.25 us before it comes back at code 0, as a relock starts from the lock
voltage. The control inputs come from 200 ohm sources with the corner's edges.

- Settling is the last time VCTRL or VZ stands more than 1 mV from its value at the end of the step,
  counted from the SEL or EN edge.
- The early error is VCTRL's distance from its end value 16 ns after the step, when the controller's
  first count begins.
- The level error is VCTRL at the end of each step less its share of VDD_CP. The span error is the
  high level's error less the low level's, against a span of VDD_CP/3 (194 mV on the bench).
- The output resistance is read from the same steps. Once VZ is within 5 mV of its end value, VCTRL
  stands off its own end value by the divider of the output resistance against R.
- The leakage is the current that the disabled cell puts into VCTRL with VCTRL held at 0.15 V and at
  0.45 V, positive into VCTRL.
- The on current is the VDD_CP current at the end of the run, the peak is the largest during the
  steps, and the off current is taken with the cell disabled.

## Results

Block testbench preset at commit 4108881, one run a corner and temperature (`signoff sim
bench/blocks.toml preset --corner C --at temp=T`, folders build/p_tt_25, build/p_tt_-40,
build/p_tt_125, build/p_ss_-40 and so on). The ss corner carries its passives at 1.2 and ff at 0.8.
Each run took 3.2 to 3.8 CPU seconds with a load average near 7. Settling is the slowest of the
three steps, and the early error and the output resistance are the largest. Leakage is positive into
VCTRL.

| corner, temperature | VZ settling (ns) | VCTRL settling (ns) | early error (mV) | level error low / mid / high (mV) | span error (mV) | output resistance (kohm) | leakage at 0.15 / 0.45 V (pA) | VDD_CP on / peak (uA) | VDD_CP off (uA) |
|---|---|---|---|---|---|---|---|---|---|
| tt 25 C | 827 | 535 | 36.1 | 0.03 / -0.02 / -0.13 | -0.16 | 1.08 | 0.95 / -12.4 | 43.8 / 73.9 | 5.64 |
| tt -40 C | 822 | 527 | 36.0 | 0.03 / 0.01 / -0.02 | -0.06 | 1.04 | 0.35 / -11.4 | 40.8 / 75.1 | 5.49 |
| tt 125 C | 847 | 566 | 42.7 | -0.01 / -0.24 / -0.84 | -0.83 | 1.24 | 52.5 / -230 | 49.4 / 75.1 | 7.30 |
| ss -40 C | 1179 | 757 | 50.2 | 0.04 / 0.02 / -0.02 | -0.06 | 1.25 | 0.33 / -8.4 | 33.5 / 61.3 | 4.56 |
| ss 125 C | 1212 | 812 | 62.0 | 0.02 / -0.20 / -0.78 | -0.79 | 1.47 | 33.4 / -175 | 40.2 / 61.4 | 5.99 |
| ff -40 C | 527 | 338 | 27.4 | 0.03 / 0.00 / -0.04 | -0.06 | 0.84 | 0.27 / -16.3 | 51.2 / 94.3 | 6.86 |
| ff 125 C | 543 | 364 | 34.5 | -0.02 / -0.25 / -0.89 | -0.87 | 1.00 | 77.0 / -295 | 61.9 / 94.7 | 9.12 |
| ss 125 C, passives 0.8 | 564 | 390 | 55.5 | 0.05 / -0.23 / -1.25 | -1.31 | 1.11 | 33.4 / -175 | 53.3 / 80.0 | 8.26 |

The span error is at most 1.31 mV (0.7% of the span) at every corner, both temperature ends and the
passives-low crossing (folder build/p_ss_125_p08, `--at res_scale=0.8 --at cap_scale=0.8`), inside
the 2% of the controller's gain estimate. The former cell's span error was -5.9 mV at 125 C (tt, ss
and ff), and its high level stood 7.2 mV low with the passives low. We read what is left at 125 C as
the first stage's finite gain against the source device's short drain voltage at the high level. An
input pair of 40 nm length took the high level only from -0.84 to -0.67 mV at tt and 125 C
(operating point of a private deck), so we kept 20 nm.

Crossings, same commit, at the four conditions of the crossings note (folders build/x_slow_cold,
build/x_fast_hot_low, build/x_ss_rc08 and build/x_ff_rc12) and ss at -40 C with a 0.735 V VDD
(build/x_ss_cold_high), 3.5 to 4.0 CPU seconds each. Slow and cold is the ss -40 C row itself and ss
against passives low is the last row of the table. Fast and hot at low supply and ss at -40 C with
0.735 V give the figures of their own corner and temperature to within 0.01 mV, 2 ns and 0.1 pA. ff
at -40 C against passives high (0.735 V, 1.2) settles VZ in 1178 ns and VCTRL in 756 ns, with an
early error of 44.9 mV, a span error of -0.06 mV, 1.25 kohm, 0.27 / -16.3 pA and 37.5 / 67.2 uA on
and peak.

The phase margin and crossover above come from an AC run of the cell on the bias cell and the filter
with the loop broken at the feedback input (a private deck, not in the project), at tt, ss and ff,
-40 and 125 C and every level, at tt 25 C and at ss 125 C with the passives at 0.8. Its operating
point did not converge at the high level at ss and ff, -40 C, with the bias cell or with an ideal 5
uA in its place, so those two points have no AC figure.

The slowest step is always the 0.19 V step from the low to the high level, which only calibration
makes. A relock steps the preset from the lock voltage to the mid level, at most 0.15 V. The
testbench's step of that kind (from the high level after 200 ns disabled) settles VZ within 1 mV in
1025 ns at ss and 125 C (1007 ns at -40 C) and in 450 to 715 ns at tt and ff. The band search and
the neighbour count take 408 reference cycles (1.63 us), so VZ stands within 1 mV of the mid level
before the PFD is enabled at every corner.

VCTRL follows VZ through the divider of the output resistance against R. The early error is a little
more than the step times Rout/(R + Rout), about a fifth of the step, and it decays with (R + Rout)
C1, about 155 ns at tt. A relock step of 0.15 V leaves VCTRL about 28 mV off at the start of the
first band count, which is 1.7% of frequency on a band gain of 0.6 per volt. The first search step
moves the band by half the range, so it is not decided by this error, and the model takes the same
divider into account.

The source device is no longer limited to six times half the tail, so the peak VDD_CP current during
the steps rose from 44 to 74 uA over the corners to 61 to 95 uA, well inside REG1's 300 uA. The on
and off currents are within 1 uA of the former cell's.

The leakage stays below 0.1 nA into VCTRL and 0.3 nA out of it at every corner, as before. The
pump's own leakage with both switches off, read from a private copy of the pump testbench without
its node shunt (TRIM 21, VDD_CP 0.582 V), is 2.1 nA and -1.3 nA at tt and 25 C, 0.8 to 1.4 nA in
size at -40 C, and 39 to 73 nA at 125 C. The preset's leakage is at most 1.2% of the pump's at the
same corner, temperature and VCTRL. Its share of the static offset is at most 0.3 nA over 44 uA of
pump current in a 4 ns period, under 0.03 ps.

## Model

The model bench characterises the preset at each corner in a short deck (bias, REG1, the preset and
the filter as the loop has them). The preset steps the filter from 0.30 to 0.20 V and then to 0.40
V, and the output resistance comes from the same divider as in the testbench, with the filter's R
that the model bench measured at that corner. The largest of the two steps is passed to the
cycle-step model, both for calibration and for the relock.

Model bench at tt on the former cell (commit 680e772, run from an export of that commit, folder
build/model_tt_main, 212 CPU seconds) and on this one (commit 4108881, build/model_tt, 208 CPU
seconds, 2.4 of them for the preset deck), both with a load average near 7.

| figure | former cell | this cell |
|---|---|---|
| preset output resistance | 1.851 kohm (1.851 at 0.20 V, 1.501 at 0.40 V) | 1.013 kohm (0.994 at 0.20 V, 1.013 at 0.40 V) |
| preset levels on REG1 | 0.2017 V, 0.4009 V | 0.2016 V, 0.4029 V |
| relock, N 6 to 12 | 2.160 us | 2.144 us |
| band at N 6 to 12 | 3, 5, 8, 10, 13, 16, 19 | 3, 5, 8, 10, 13, 16, 19 |
| trim at N 6 to 12 | 20, 21, 21, 22, 22, 23, 23 | 20, 21, 21, 22, 22, 22, 23 |
| bandwidth after trim | 9.464 to 9.898 MHz | 9.269 to 9.898 MHz |
| least phase margin | 62.01 deg | 62.01 deg |
| static offset | -7.716 ps | -7.716 ps |

The former cell's high level stood 2 mV low and its higher resistance left VCTRL further from the
level early in each 1024-cycle count, so both counts read a smaller span and a lower gain. With this
cell the trim rule picks one code lower at N 11, and the bandwidth there falls from 9.72 to 9.27
MHz, closer to the 9.2 MHz centre. The relock is 16 ns shorter. The model bench was not run at ss
and ff on this cell.

The loop bench at tt starts from the preset at 0.30 V (commit 4108881, `signoff sim
signoff/dalrail.toml loop --corner tt`, folder build/loop_tt, 1489 CPU seconds with a load average
of 5 to 7). Its figures against those of the whole sign-off run in the README's results:

| figure | README results | this cell |
|---|---|---|
| static offset, measured | -4.98 ps | -4.99 ps (-7.51 ps predicted) |
| reference spur | -77.05 dBc | -77.08 dBc |
| power | 3.167 mW | 3.167 mW |
| model against schematic, phase step | 6.32% | 5.93% |
| LOCK after the preset's release | 468 ns | 468 ns |

The loop locked and settled (trend -0.063 ps a cycle) with band 19 and TRIM 23, and no CLKOUT edge
left before LOCK. The loop bench was not run at ss and ff on this cell.

## Design failures

- The first amplifier was a symmetrical OTA in unity gain, whose source copy of the input-side load
  and sink copy of the feedback-side load gave 1/Gm of 1.6 to 2.9 kohm. At the high level, at tt and
  125 C, the source copy had 0.14 V across it against 0.18 V on its diode, and the PMOS copy that
  fed the sink diode 0.34 V against 0.17 V. Both made the output sink more than it sourced, so VCTRL
  stood -5.3 to -5.7 mV off at 0.40 V and 125 C (-7.2 mV with the passives at 0.8), and the span of
  the two gain counts was 3 to 4% short. Mirror devices of 80 nm gave -5.8 mV at tt and 125 C.
  Series switches of 24 fins in place of 8 gave -4.6 mV at ff and 125 C but tripled the leakage
  (0.89 nA out of VCTRL). The cure was the second gain stage, which leaves these drain voltages to
  move the drive node only.
- With the feedback taken from VCTRL and no resistor, the two-stage cell's output was close to an
  inductor at the settling's time scale. On the step from the mid to the low level VCTRL passed its
  level by 1.2 mV while VZ was still 36 mV above it (tt, 125 C), so the divider read a negative
  resistance and the testbench stopped. The model bench makes the same check. The feedback now comes
  from OUT, ahead of the 1 kohm, which makes the output resistive. No offset comes with it, since no
  current flows at the end of a step.
- With 0.5 pF of compensation the early error at tt and 125 C rose to 87.5 mV, against 53.7 mV for
  the former cell, because the loop was too slow for the first 16 ns. 0.15 pF brought it below the
  former cell's at every corner and keeps 80 deg or more of phase margin.
- The drive node first had only a 100 Mohm park resistor. With the tail cut, the input pair's
  leakage pulled it down to 0.28 V, the source device overpowered its 1-fin park device, and the
  disabled cell leaked 29 pA into VCTRL at 0.15 V and 25 C (0.95 pA before). A PMOS switch now parks
  the drive node at VDD_CP.
- The compensation capacitor first returned to OUT. With the drive node parked, it then hung 0.15 pF
  on VCTRL through 1 kohm while the cell was off, which moved the model bench's static offset at tt
  from -7.72 to -7.45 ps. It now returns to the source device's drain, ahead of the switch, which is
  held at VSS when disabled.
- The first cut switched the ladder off with EN. Its taps then rose to VDD_CP while the cell was
  disabled, so the amplifier's input stood at 0.58 V at the enable edge. The ladder now stays on
  (0.5 uA).
- At the enable edge the transient stopped with "timestep too small" at tt and 25 C. The PMOS that
  parked the load diodes kicked their gates to 0.72 V, above VDD_CP, as the tail came back. 20 fF
  from each load gate to VDD_CP cured tt and 25 C, but tt and -40 C still stopped at the same edge.
  Without park devices on the mirrors it ran at tt, and ff and -40 C then needed 20 fF on the two
  switch nodes as well.
- The crossings stopped in the same way. At ff, 125 C and a 0.665 V VDD the code edge from low to
  high stopped until the amplifier's input had 10 fF. At ss, -40 C and a 0.735 V VDD the enable edge
  stopped until the mirror nodes had 100 Mohm park resistors, and tt and -40 C then stopped at the
  code edge until the two nodes between the select gates had 10 fF. Every one of these stops named
  the bias cell's EN net as the trouble node, whose voltage never moved. We found no circuit reason
  and treat them as the kit's numerical weakness at switching edges, as in the bias note.
- The first output switches were lvt, and at 125 C the disabled cell leaked up to 1.6 nA out of
  VCTRL at 0.45 V (ff) and 0.53 nA into it at 0.15 V. The PMOS switch then has its gate only 0.13 V
  above VCTRL. rvt switches brought this to 0.3 nA and 0.08 nA.
- The output resistance was first read from two DC operating points with 2 uA drawn from and pushed
  into VCTRL. The points at the high level failed with NaN in the bias cell at tt, and with a wider
  input pair one of them converged to a state that gave -22 kohm. The testbench and the model bench
  now read the resistance from the settling steps, which need no extra operating point.
- A series switch first opened IREF when the cell was disabled, which pulled the IREF_PRE node to
  VSS and made it jump by 0.28 V at every enable. That sink shares its gate line with the
  regulators', the pump's and the ring's sinks, so IREF now keeps flowing and only the tail copy is
  switched.

## Open points

- The ladder passes REG1's own error to the span of the two gain counts, which the gain estimate's
  budget has to carry.
- The loop bench and the model bench were run at tt alone on this cell. The loop's operating point
  at ff and -40 C needed a first guess for the former cell's output stage, and it has not been run
  on this one.
- No mismatch run was made. A constant input offset moves both gain levels alike and leaves the
  span, but a part that changes with the level, as the systematic offset did, would not cancel.
