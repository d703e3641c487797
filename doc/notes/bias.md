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

Bench bias, one run per corner and temperature, on commit 1786d4e (runs build/crossings/bias_r2
and build/crossings/bias_r2_tt_25, 46 and 8 CPU s, load average 6.6 to 7.0). Currents are read
with the pin held at 0.30 V and at 0.15 V by a diode-connected PMOS load. The line figure is the
change for a 1% supply step, with EN stepped with VDD. Start-up is the last time VREF or IREF_VCO
stands more than 0.1% from its value at 2 us, counted from EN. FS falls 524 ns after EN, the
earliest release that the controller's start-up counts allow, and the last column gives IREF_VCO's
move from just before the release to 2 us.

| corner, temperature | VREF (V) | IREF_VCO at 0.30 / 0.15 V (uA) | IREF_CP at 0.30 V (uA) | supply current (uA) | VREF line (%) | IREF_VCO line (%) | start-up VREF / IREF_VCO (ns) | IREF_VCO after release (%) |
|---|---|---|---|---|---|---|---|---|
| tt 25 C | 0.4022 | 5.07 / 4.72 | 10.13 | 51.1 | 0.012 | 0.012 | 104 / 202 | -0.009 |
| tt -40 C | 0.4025 | 5.03 / 4.70 | 10.05 | 54.4 | 0.001 | 0.009 | 106 / 190 | -0.008 |
| tt 125 C | 0.3980 | 5.10 / 4.70 | 10.19 | 48.2 | 0.036 | 0.017 | 99 / 214 | -0.011 |
| ss 125 C | 0.3999 | 4.25 / 3.92 | 8.50 | 39.0 | 0.049 | 0.029 | 133 / 327 | -0.006 |
| ss -40 C | 0.4040 | 4.18 / 3.91 | 8.37 | 43.2 | -0.002 | 0.016 | 154 / 298 | -0.004 |
| ff -40 C | 0.4012 | 6.28 / 5.88 | 12.56 | 71.5 | 0.002 | 0.005 | 67 / 117 | -0.013 |
| ff 125 C | 0.3963 | 6.36 / 5.86 | 12.71 | 62.5 | 0.026 | 0.011 | 66 / 133 | -0.016 |

VREF spans 0.3963 to 0.4040 V over these seven runs, 0.4001 V plus or minus 1.0%. IREF_REG1 and
IREF_PRE equal IREF_VCO, and IREF_REG2 equals IREF_CP, within 0.1%. Every output has settled
before the earliest FS release, and the release moves IREF_VCO by at most 0.016% and VREF by at
most 21 uV. With FS released after 32 cycles, VREF at ss -40 C was 0.15% high at the release and
settled with the filter's 2.6 us time constant.

The crossings (fast and hot at low supply, and passives against transistors) are in the crossings
note. At ff, 125 C and 0.665 V the line figures are 0.047% for VREF and 0.021% for IREF_VCO.

Open points:
- Every sink loses about 7% of its current between 0.30 V and 0.15 V on the pin. Longer devices
  did not help in this kit, and a cascode does not fit under 0.15 V.
- At ss and 125 C a 1% supply step moves VREF by 0.049%, over the 0.01% share that the supply-step
  budget gives VREF, and at ff, 125 C and 0.665 V by 0.047%. The vco bench's supply_step row, which
  sees the whole path, is met at both (0.0071% and 0.0160%, crossings note). At ff, 125 C and
  0.665 V the core PMOS drains sit at 0.31 V and the reference PMOS drain at 0.39 V, so the
  reference device works at 80 mV less drain-source voltage and its output conductance carries
  the step into VREF. This is the mechanism of the second supply-rejection attempt below, and the
  low supply makes it stronger.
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
- Bench bias gave an IREF_VCO line of 0.105% at ff, 125 C and 0.665 V, and 0.051% at tt -40 C. The
  two operating points of the line figure were solved to ngspice's default reltol of 1e-3, and the
  oscillator sink gate, which is fed through 600 to 900 kohm, came out 41 uV apart from its
  resistor's other end in the first one. At reltol 1e-4, 1e-5 and 1e-6 the figure at ff is 0.021%.
  The bench now solves both points to 1e-5 (0.021% and 0.009%). The vco bench's supply step read
  the same to every printed digit with its supply runs at reltol 1e-4 (ss 125 C, ss 125 C with
  passives at 0.8, ff 125 C at 0.665 V), so its operating points were not off in this way.
- Bench bias gave an IREF_VCO start-up of 948 ns at ss 125 C and 949 ns at ss -40 C, which is the
  whole 1 us run less the 50 ns before EN, so IREF_VCO had not settled within the run. The bench released
  FS 32 reference cycles after EN. At ss the unit sink gate was then still 94 mV below its final
  0.30 V (at -40 C), and the oscillator sink gate, cut off behind 900 kohm and 3.6 pF, needed tens
  of microseconds to follow. The controller never releases FS before its two start-up counts
  agree, 131 cycles after EN at the earliest, so the cell was not at fault. The bench now releases
  FS at that edge, and IREF_VCO settles in 117 to 327 ns over the corners (table above).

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
