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

VREF leaves through 4.4 Mohm and 0.5 pF, and the IREF_VCO sink gate through 2.2 Mohm and 1 pF,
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
  budget gives VREF. IREF_VCO moves by 0.006% in the same run.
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
- VREF first drew 1 uA from the core into a 1.5 pF filter, so it was still 3% low at the end of the
  32-cycle FS window. The reference branch now carries 16 times the core current into 0.5 pF, and
  the sink mirror carries 10 uA into the 1 pF VCO filter.
- At ff and -40 C the core oscillated with the start-up device re-engaging on every swing. The
  mirror-gate capacitor went from 0.3 pF to 1 pF and the start-up sense device from 2 to 8 fins.
- The FS switch on the VCO line injected enough charge at release to move IREF_VCO by 0.7% at ff,
  settling over microseconds. A half-size dummy switch removed it.
- IREF_VCO first moved by -0.07% for a 1% supply step at ss because the mirror copy and the
  converter PMOS had different drain voltages. The lift resistor in the copy fixed it.
