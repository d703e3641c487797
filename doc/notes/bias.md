# Bias cell

## Design

The core is a self-biased pair of NMOS devices in weak inversion, one rvt and one lvt of equal
size (16 fins, l = 60n), carrying equal currents from a PMOS mirror. The lvt device has 67 kohm in
its source, so the core current is the weak-inversion delta-Vgs of the two flavours over that
resistor, about 1 uA. With equal sizes this delta-Vgs is close to the kit's threshold step between
the flavours and moves by about 1 mV over process and temperature. An amplifier forces the two PMOS
drains to the same voltage, so the core current does not follow the supply. Lift resistors of
100 kohm raise the sensed drains to about 0.4 V, where an NMOS input pair still fits under a
0.66 V supply.

VREF is a copy of the core current, 16 times larger, in 25.2 kohm. It is therefore the delta-Vgs
times a resistor ratio (about 6.0) and tracks neither R nor mobility. A second amplifier forces
VREF across 40 kohm, and the resulting 10 uA unit is mirrored to NMOS sinks, so every IREF is
VREF/R and scales with 1/res_scale. The mirror copy has a 12 kohm lift resistor so that both PMOS
of the converter see the same drain voltage.

VREF leaves through 4.4 Mohm and 0.5 pF, and the IREF_VCO sink gate through 750 kohm and 3 pF,
both near 72 kHz at tt (113 kHz at ff). FS closes a switch across each resistor. The VCO-line
switch has a half-size dummy driven from FS inverted, which takes back the switch charge when FS
falls. A start-up device pulls the mirror gate down while VREF is low and is held off by a sense
device once VREF is up. EN low parks the mirror gates at VDD and the NMOS gates at VSS.

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 0.7 V supply and ground |
| EN | in | enable, active high |
| FS | in | fast settle, active high, shorts both filters |
| VREF | out | 0.400 V reference, filtered |
| IREF_REG1 | sink | 5 uA |
| IREF_REG2 | sink | 10 uA |
| IREF_CP | sink | 10 uA |
| IREF_VCO | sink | 5 uA, filtered gate line |
| IREF_PRE | sink | 5 uA |

The architecture asks for a constant-gm core and for VREF as a Vgs plus a resistor-ratio share of
the delta-Vgs. We built that first and dropped the Vgs term, because the Vgs alone moved VREF by
plus or minus 5% over the corners (see below). VREF is now the resistor-ratio share of a
weak-inversion delta-Vgs only. The core keeps the self-biased mirror of a constant-gm cell, but
with equal devices its current is a threshold step over R, so its gm is not constant over
temperature. No block uses the core current directly; every consumer sees VREF/R.

## Results

Bench bias, one run per corner and temperature. Currents are read with the pin held at 0.30 V
and at 0.15 V by a diode-connected PMOS load. Start-up is the last time VREF or IREF_VCO stands
more than 0.1% from its value at 1 us, counted from EN; FS falls 128 ns after EN. The line figure
is the change for a 1% supply step.

| corner, temperature | VREF (V) | IREF_VCO at 0.30 / 0.15 V (uA) | IREF_CP at 0.30 V (uA) | supply current (uA) | VREF line (%) | IREF_VCO line (%) | start-up VREF / IREF_VCO (ns) |
|---|---|---|---|---|---|---|---|
| tt 25 C | 0.4022 | 5.07 / 4.72 | 10.13 | 51.1 | 0.012 | 0.011 | 103 / 112 |
| tt -40 C | 0.4025 | 5.02 / 4.70 | 10.05 | 54.4 | 0.001 | 0.008 | 104 / 112 |
| tt 125 C | 0.3980 | 5.10 / 4.70 | 10.19 | 48.2 | 0.027 | -0.010 | 98 / 111 |
| ss 125 C | 0.3999 | 4.25 / 3.92 | 8.50 | 39.0 | 0.042 | 0.006 | 120 / 128 |
| ss -40 C | 0.4040 | 4.18 / 3.91 | 8.37 | 43.2 | -0.002 | 0.017 | 127 / 176 |
| ff -40 C | 0.4012 | 6.28 / 5.88 | 12.56 | 71.5 | 0.002 | 0.006 | 67 / 128 |
| ff 125 C | 0.3963 | 6.36 / 5.86 | 12.71 | 62.5 | 0.017 | -0.016 | 66 / 128 |

VREF spans 0.3963 to 0.4040 V over these seven runs, 0.4001 V plus or minus 1.0%. IREF_REG1 and
IREF_PRE equal IREF_VCO, and IREF_REG2 equals IREF_CP, within 0.1%.

Crossings: bench bias at ff, 125 C and a 0.665 V supply gives VREF 0.3949 V and IREF_VCO 6.34 uA. A
private rerun of the same deck with passives against transistors gives VREF 0.4020 V and
IREF_VCO 6.32 uA for ss with res_scale and cap_scale at 0.8, and 0.4000 V and 4.20 uA for ff with
both at 1.2. The bench itself cannot take those settings because it holds no resistor of its own.
In the ss case a 1% supply step moves IREF_VCO by 0.040%.

Open points:
- Every sink loses about 7% of its current between 0.30 V and 0.15 V on the pin. Longer devices
  did not help in this kit, and a cascode does not fit under 0.15 V.
- At ss and 125 C a 1% supply step moves VREF by 0.042%, over the 0.01% share that the supply-step
  budget gives VREF. IREF_VCO moves by 0.006% in the same run. These two figures were taken with
  EN held at the old supply. Bench bias now steps EN with VDD, and the same run (bench bias, ss,
  125 C) gives 0.0495% for VREF and 0.0287% for IREF_VCO, with every other figure unchanged. The
  other rows of the table were not rerun. The vco bench's supply_step row, which sees the whole
  path, is met (0.0100% at ss and 125 C after the ring's rework).
- The same run gives an IREF_VCO start-up of 948 ns at ss and 125 C, both with EN held and with EN
  stepped, against 128 ns in the table above, which was measured before the line filter's rework.
  The table's start-up column predates that rework.
- At ss and -40 C, VREF is 0.15% high when FS falls and then settles with the filter's 2.6 us
  time constant.
- The delta-Vgs is 67 mV, and a 10 mV threshold sigma on 16 fins gives about 3.5 mV of sigma on
  it, so VREF has roughly 5% sigma from mismatch. No mismatch run was made for the bias cell.

## Design failures

- The first cut was a plain beta multiplier (K = 8, diode PMOS mirror) with VREF as an NMOS Vgs
  plus a share of the PTAT drop. VREF moved by 0.14% for a 1% supply step, and the Vgs spread gave
  0.377 to 0.429 V over corners (plus or minus 6.5%). We added the drain-equalizing amplifier,
  which brought the line figure to 0.005%, and replaced the PTAT pair by equal rvt and lvt
  devices, which brought the spread to plus or minus 1%.
- With an lvt PMOS mirror, the amplified core had a second stable state with both PMOS in triode
  and the amplifier output clamped near its tail. The mirror is rvt now, so its gate sits below
  what the amplifier can still reach from that state.
- At -40 C the operating point of the first amplified core failed with NaN node voltages at some
  temperatures only (-45, -40, -39 C). A wider amplifier tail made it converge at every
  temperature we tried. A later start-up pull-up of l = 100n gave the same NaN in the ff -40 C
  transient at the EN edge; l = 120n does not. We found no circuit reason for either and treat it
  as a numerical weakness of the kit's models near -40 C.
- The whole loop's stops at ff and -40 C named this cell's EN inverter output and went away when
  one of its parking devices was removed. The cell is not their cause. A Newton iteration runs away
  on a fast CKDIV edge in the divider, every node turns NaN, and ngspice names its first node,
  which is enb. Removing a device only moved the runaway. The whole loop's note gives the trace
  (section Cause of the stops). The cell was not changed.
- VREF first drew 1 uA from the core into a 1.5 pF filter, so it was still 3% low at the end of the
  32-cycle FS window. The reference branch now carries 16 times the core current into 0.5 pF, and
  the sink mirror carries 10 uA into the VCO filter (1 pF then, 3 pF since the noise rework in the
  ring note).
- At ff and -40 C the core oscillated with the start-up device re-engaging on every swing. The
  mirror-gate capacitor went from 0.3 pF to 1 pF and the start-up sense device from 2 to 8 fins.
- The FS switch on the VCO line injected enough charge at release to move IREF_VCO by 0.7% at ff,
  settling over microseconds. A half-size dummy switch removed it.
- IREF_VCO first moved by -0.07% for a 1% supply step at ss because the mirror copy and the
  converter PMOS had different drain voltages. The lift resistor in the copy fixed it.

## Supply rejection attempts

The aim was to bring VREF's settled move for a 1% supply step at ss and 125 C to 0.01% or less, so
that the vco bench's supply_step_pct falls under 0.045% at ss. None of the cuts below replaced the
cell, because the vco bench stayed above its limit. The private line deck is bench bias's netlist
with its loads, an operating point, and a second one at 1.01 times the supply. The vco-setting deck
holds the bias cell and REG2 as the vco bench connects them (EN and FS from inverters on VDD, the
other sinks into PMOS diodes on VDD, IREF_VCO into a PMOS diode on VDD_VCO, REG2 loaded by a 2.13 mA
mirror sink) and steps VDD by 1% at the operating point.

1. Longer core and reference PMOS, l = 120n and then 240n, everything else unchanged. Private line
   deck at ss and 125 C: VREF moved by 0.051% and 0.064%, against 0.042% at l = 60n. Longer devices
   made it worse in this kit, so this was dropped.
2. Core lift resistors raised from 100 kohm to 150, 170 and 190 kohm. Private line deck at ss and
   125 C: VREF line 0.019%, 0.005% and -0.014%. At 100 kohm the core PMOS drains sit at 0.33 V and
   the reference PMOS drain at 0.40 V, and hot, where gds is largest, the two branches then follow
   the supply differently. At 170 kohm the drains sit at 0.399 and 0.406 V. VREF rose with the lift
   (0.4060 V at ss and 125 C, 0.4115 V at ss and -40 C for 170 kohm), and the line figure at -40 C
   went negative (-0.060% at ss and -40 C), because the core drains then sit on a larger NMOS Vgs.
3. Lift 165 kohm, Rref 24.8 kohm to take VREF back, sink-mirror lift 15 kohm. Bench bias at tt, ss
   and ff, each at -40, 25 and 125 C: VREF 0.3949 to 0.4050 V, every IREF within 1% of the figures
   above, VREF line 0.002% and IREF_VCO line 0.001% at ss and 125 C. The line figure became -0.017%
   at tt and 25 C, -0.029% at tt and -40 C, -0.056% at ss and -40 C and -0.017% at ff and -40 C, and
   the ss -40 C start-up of IREF_VCO grew from 176 to 335 ns. vco bench (18 minutes of CPU each):
   supply_step_pct 0.0686% at ss and 125 C, against 0.065% with the cell as it is, and 0.0309% at tt
   and 25 C. The ff -40 C run was not made, since the ss figure already failed.
4. The vco-setting deck at ss and 125 C explains part of the miss. With the cell as it is, VREF
   moves by 0.050%, VDD_VCO by 0.056% and IREF_VCO by 0.037%. With cut 3 the moves are 0.011%,
   0.018% and 0.028%. Holding EN at the unstepped supply, as bench bias does, gives 0.042%, 0.048%
   and 0.013% for the cell as it is and 0.003%, 0.008% and 0.003% for cut 3. Bench bias therefore
   understates the line figures, because EN stays 6.65 mV under the stepped VDD and the parking PMOS
   on the mirror gate and on the converter output leak more than in the chip. Line figures for this
   cell should be read with EN stepped with VDD.
5. Lift 175 kohm, Rref 24.6 kohm, sink-mirror lift 14 kohm, tuned in the vco-setting deck. At ss and
   125 C VREF moves by 0.0003%, VDD_VCO by 0.006% and IREF_VCO by 0.003%. VREF spans 0.3927 to
   0.4033 V over tt, ss and ff at -40 and 125 C (25 C at tt). At -40 C the line figures are -0.072%
   (ss), -0.037% (tt) and -0.022% (ff), and -0.025% at tt and 25 C. vco bench at ss and 125 C (18
   minutes of CPU): supply_step_pct 0.0575%, with the band nearest 3 GHz moving from 21 to 22. The
   tt and ff runs were not made, since the ss figure failed, and bench bias was not run on this cut.
6. A private copy of the vco bench at ss and 125 C with the bias cell, its EN and FS drivers on a
   second, unstepped supply and the cell as it is, so that only REG2's own line share and the direct
   paths of the ring, the band-line drivers and outbuf see the step (18 minutes of CPU):
   supply_step_pct 0.0566%. With the bias cell's share removed the figure is still over the 0.05%
   limit, so the rest of the miss lies in REG2's line share and in the direct paths, which the
   budget gives 0.01% and 0.005%. The bias cell alone cannot bring the vco bench under 0.045%.
