# Phase-frequency detector

## Design

The detector is the precharged dynamic type of the separate-regulator PLL paper (section 2.1), run
from VDD_CP. Each half has a precharge node and an evaluation node. While its input is low, the
precharge node (upa, dna) is pulled high. The rising input edge then discharges the evaluation node
(upb, dnb) and an inverter raises UP or DN. When both are high, a NAND pair raises RST, which
discharges both precharge nodes and ends both pulses. The precharge stack holds a PMOS gated by RST
in series, so the precharge never fights the reset pull-down and no supply current flows through
them at once. Both outputs pulse for the reset delay in lock, which removes the dead zone.

| port | direction | use |
|---|---|---|
| VDD_CP | supply | REG1 output, 0.60 V |
| VSS | supply | ground |
| EN | in | 0.7 V logic, low holds RST so that UP = DN = 0 and VCTRL holds |
| REF, FB | in | 0.7 V logic from the reference buffer and the divider, rising edges compared |
| UP, DN | out | active high, to the pump |
| LDW | out | high while the last comparison's pulses were both narrower than about 100 ps, VDD_CP levels |

REF and FB arrive at 0.7 V levels. A 0.7 V gate on a PMOS whose source is at 0.60 V turns it off
fully, so no level shifter is needed. LDW leaves the cell at VDD_CP levels, and the level-up
stage of the LDW note brings it to the controller's 0.7 V logic.

Weak keepers hold upb and dnb, which otherwise float for up to 2 ns while the input is low. With EN
high and both inputs low, the DC point is then the symmetric metastable state (UP and DN near
0.31 V), and a DC point with one output high puts the detector on the wrong branch for a whole run.
EN must therefore be low at power-up, which resets both halves, and every deck raises it after the
operating point, as the controller does after the preset.

## Lock window

LDW comes from a static master-slave flip-flop. Its data is the OR of UP and DN, and its clock is
the same OR delayed by five sram-flavour inverters of 50 nm length and a clock buffer. The
flip-flop therefore samples the OR one window after the comparison starts, and if the wider pulse
is still up, LDW falls. The sram devices keep the delay within 6% from -40 to 125 C at 0.60 V,
where lvt devices of the same delay change by 27%. The window still moves with the process.

## Results

Bench pfd: detector, pump at TRIM 21, filter, bias cell, VDD_CP 0.60 V from a bench source, REF and
FB from 200 ohm sources with 50 ps edges through the reference buffer. VCTRL is held at 0.30 V and
the charge is taken over one reference period.

Net charge per cycle in fC against phase error in ps (positive is FB late, charge into VCTRL positive):

| corner | temp (C) | -200 | -100 | -50 | -20 | -10 | -5 | 0 | +5 | +10 | +20 | +50 | +100 | +200 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 25 | -8.34 | -4.00 | -1.85 | -0.54 | -0.11 | 0.12 | 0.36 | 0.58 | 0.82 | 1.24 | 2.52 | 4.67 | 8.98 |
| tt | -40 | -7.96 | -3.83 | -1.77 | -0.54 | -0.11 | 0.09 | 0.32 | 0.53 | 0.75 | 1.17 | 2.37 | 4.43 | 8.54 |
| tt | 125 | -8.91 | -4.18 | -1.83 | -0.40 | 0.08 | 0.32 | 0.58 | 0.84 | 1.09 | 1.54 | 2.93 | 5.27 | 9.96 |
| ss | 125 | -7.26 | -3.37 | -1.43 | -0.26 | 0.14 | 0.34 | 0.55 | 0.76 | 0.96 | 1.35 | 2.48 | 4.41 | 8.27 |
| ss | -40 | -6.54 | -3.13 | -1.43 | -0.41 | -0.06 | 0.11 | 0.29 | 0.48 | 0.66 | 1.00 | 2.00 | 3.70 | 7.09 |
| ff | -40 | -10.03 | -4.87 | -2.27 | -0.73 | -0.20 | 0.07 | 0.35 | 0.62 | 0.89 | 1.40 | 2.91 | 5.48 | 10.63 |
| ff | 125 | -11.27 | -5.35 | -2.39 | -0.62 | -0.01 | 0.30 | 0.62 | 0.95 | 1.25 | 1.82 | 3.55 | 6.49 | 12.36 |

| corner | temp (C) | gain near 0 (fC/ps) | gain over 100 ps (fC/ps) | lock pulse UP/DN (ps) | LDW edge + (ps) | LDW edge - (ps) | PFD supply (uA) | EN low charge (fC) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 25 | 0.0468 | 0.0434 | 43.5/44.2 | 54.7 | 54.7 | 2.17 | -0.014 | 284.66 |
| tt | -40 | 0.0440 | 0.0413 | 40.5/41.1 | 51.6 | 51.6 | 2.05 | -0.015 | 290.07 |
| tt | 125 | 0.0518 | 0.0473 | 46.8/47.5 | 54.7 | 54.7 | 2.64 | 0.211 | 299.19 |
| ss | 125 | 0.0413 | 0.0389 | 58.0/58.8 | 75.0 | 76.6 | 2.61 | 0.183 | 287.81 |
| ss | -40 | 0.0367 | 0.0341 | 49.7/50.5 | 73.4 | 73.4 | 2.00 | -0.015 | 305.64 |
| ff | -40 | 0.0549 | 0.0518 | 34.0/34.5 | 36.9 | 35.9 | 2.15 | -0.016 | 289.65 |
| ff | 125 | 0.0649 | 0.0592 | 38.8/39.5 | 42.5 | 41.6 | 2.69 | 0.239 | 330.9 |

The charge is monotonic through zero with no flat region, and its slope within 5 ps of zero is 5% to
10% above its slope over 100 ps, so there is no dead zone. The offset at zero phase error is the
pump's lock charge (see the pump note). LDW edges are the largest phase errors, each sign, at which
LDW stays high, found by halving to 1.6 ps. With the lock pulse added, the window on the wider pulse
is 92 to 102 ps at tt, 123 to 134 ps at ss and 71 to 81 ps at ff, so the process sets most of its
spread. The detector supply is the VDD_CP current averaged over one cycle in lock. With EN low and
FB 100 ps late, the outputs stay below 1.1 mV and the pump moves under 0.25 fC a cycle (leakage).

Each corner's run took about 300 s of CPU. The transients use a 2 ps step limit, because at tt and
20 ps of phase error it moved the charge by 0.1% and the pulse width by 0.2 ps against 1 ps.

## Design failures

- The first cut left upb and dnb dynamic. With REF and FB low at DC these nodes float, and the
  operating point of detector and pump together did not converge. Weak keepers on both nodes
  (60 nm, one fin) fixed it.
- The first window delay used 40 nm lvt inverters and gave 50 ps, and LDW fell in lock. At 95 nm
  the edge sat at 59 ps of phase error at tt, but lvt delay grows by 27% from -40 to 125 C and the
  edge moved from 38 ps (ff, -40 C) to 83 ps (ss, 125 C). The sram flavour at 50 nm is within 6%
  over temperature, so the remaining spread is the process.
- In the first ff run at -40 C the DC point came out with DN high. The first REF edge then reset
  both halves before FB arrived, and the detector stayed on the branch that reads FB 100 ps late as
  FB 3.9 ns early, so DN was on for the whole cycle. A keeper on the high state only did not help,
  because the DC point then did not converge. We kept both keepers and start with EN low. With EN
  low the stack nodes between two off devices float, so the bench also needs the node shunt
  described in the pump note.
