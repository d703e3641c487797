# Lock flag level shifter

The PFD's lock-window flag leaves the detector at VDD_CP levels (REG1, 0.60 V), but the controller
reads it with 0.7 V logic on VDD (0.665 to 0.735 V over the corners). A plain inverter on VDD, as
outbuf uses for the ring's 0.55 V clock, would keep 65 to 135 mV of gate drive on its PMOS while
the flag is high and leak through it. ldwshift sits between the detector and the LDW port of the
top, so the controller's input always sees full VDD levels.

The cell is a cross-coupled (DCVS) level shifter:

- an inverter on VDD_CP makes the complement of the flag;
- two NMOS pull-downs, driven by the flag and its complement, pull one of the nodes sh and shb low;
- two cross-coupled PMOS on VDD pull the other node up to VDD, and each is gated by the node that
  is low or at VDD, so neither is ever half on in steady state;
- an inverter on VDD buffers shb onto OUT, so OUT follows IN.

The pull-downs see only VDD_CP on their gates and must overcome a fully-on pull-up at the highest
VDD, so they have two fins against one. The fall of OUT passes through the complement inverter as
well, which makes it slower than the rise. Both delays are small against the 4 ns reference
period at which the controller samples the flag.

| port | direction | use |
|---|---|---|
| VDD | supply | 0.7 V, pull-ups and output inverter |
| VDD_CP | supply | REG1 output, 0.60 V, complement inverter only |
| VSS | supply | ground |
| IN | in | LDW from the detector, VDD_CP levels |
| OUT | out | LDW to the controller, VDD levels |

The cell has 8 devices. In the top, the detector's flag is the net LDW_CP and the port LDW is OUT.

## Testbench

The ldw testbench drives the shifter from the detector itself. REF and FB come from 200 ohm
sources with 50 ps edges through the reference buffer, and the pump at TRIM 21 loads UP and DN,
as in the pfd testbench. VDD_CP comes from a bench source at 0.60 V. OUT drives a controller input
(a one-fin inverter on VDD) and a flip-flop's data input (a pass gate into a 2/1-fin inverter).
The shifter, the controller's inverter and the flip-flop have their own VDD sources, so each
static current is read alone. A second copy of the controller's inverter has its gate held at
VDD_CP, which is the input that LDW gave the controller before the shifter was placed.

One run passes five comparisons with errors of -20, +200, +20, -200 and 0 ps, so the flag reads
high, low, high, low and high. The run gives the levels, both delays twice (from VDD_CP/2 at IN to
VDD/2 at OUT, the worst is kept) and the static currents, averaged over 1.2 ns or more that start at
least 200 ps after the last input edge. Each window edge is then bracketed between 20 ps (inside) and
200 ps (outside) and halved seven times to 1.4 ps. The halving follows OUT, and the detector's
flag is bracketed from the same runs, so any point where the two disagree counts in
follow_errors. A last run repeats the five comparisons with VDD_CP at 0.582 V, where REG1 sits
with VREF 3% low.

## Results

Block testbench ldw, from `signoff sim bench/blocks.toml ldw` at each corner and temperature.
Levels are given as a share of VDD. Currents are in nA, with the flag low / high.

| corner | temp (C) | OUT high | OUT low | delay rise / fall (ps) | shifter VDD | shifter VDD_CP | controller input | inverter at VDD_CP |
|---|---|---|---|---|---|---|---|---|
| tt | 25 | 100.00% | 0.0001% | 13.6 / 25.6 | 0.83 / 0.74 | 0.13 / 0.16 | 0.14 / 0.18 | 8.07 |
| ss | 125 | 99.996% | 0.0069% | 17.4 / 35.0 | 23.1 / 15.2 | 2.17 / 5.88 | 2.25 / 6.20 | 36.7 |
| ss | -40 | 100.00% | 0.0000% | 16.0 / 31.8 | 0.018 / 0.025 | 0.005 / 0.002 | 0.006 / 0.002 | 0.048 |
| ff | -40 | 100.00% | 0.0000% | 11.0 / 19.2 | 0.046 / 0.069 | 0.011 / 0.004 | 0.016 / 0.004 | 3.19 |
| ff | 125 | 99.995% | 0.0079% | 11.9 / 20.9 | 46.3 / 33.9 | 5.09 / 10.1 | 5.55 / 11.7 | 387 |

Window edges, the largest phase error at which LDW stays high, seen at OUT and at the detector:

| corner | temp (C) | edge + at OUT / PFD (ps) | edge - at OUT / PFD (ps) | follow_errors | delay rise / fall at VDD_CP 0.582 V (ps) |
|---|---|---|---|---|---|
| tt | 25 | 59.4 / 59.4 | 58.0 / 58.0 | 0 | 14.5 / 26.7 |
| ss | 125 | 80.5 / 80.5 | 80.5 / 80.5 | 0 | 18.3 / 36.2 |
| ss | -40 | 77.7 / 77.7 | 77.7 / 77.7 | 0 | 17.2 / 33.3 |
| ff | -40 | 39.7 / 39.7 | 38.3 / 38.3 | 0 | 11.9 / 20.0 |
| ff | 125 | 45.3 / 45.3 | 43.9 / 43.9 | 0 | 12.6 / 21.8 |

OUT reaches both rails within 0.01% of VDD at every corner, against the 10% that a 0.7 V input
needs. OUT agreed with the detector's flag at all 21 points of each run, inside and outside the
window on both signs, so the controller sees the detector's window edges to within the 1.4 ps of
the search. With the flag high, the controller's input now draws 6 to 33 times less than the inverter with
its gate at VDD_CP at 125 C, 44 times less at 25 C and 24 to 740 times less at -40 C. The shifter's own
static current is the leakage of its off devices, at most 46 nA (ff, 125 C).

The window edges here are 3 to 5 ps wider than in the pfd testbench. That testbench starts each
run with the same error in both comparisons and puts a 1 Gohm shunt on every node, while this one
starts from zero with no shunt and a resistor in place of the bias cell. We have not separated
these causes, and the pfd testbench remains the reference for the window itself.

Each corner's run took about 80 s of CPU a temperature (tt 75 s, ss 159 s and ff 163 s for both
temperatures), with a 2 ps step limit as in the pfd testbench.

## Design failures

- The first testbench kept a node shunt for the operating point, as the pfd testbench does. At
  1 Tohm the operating point failed at tt and -40 C (singular matrix at the output NMOS), and
  nodesets moved the failure to other corners. At 100 Gohm it converged everywhere, but the shunt
  on the devices' internal nodes added more to the shifter's supply at ss and -40 C than its own
  leakage. Every transient now starts from zero (uic) with EN low, and
  needs no shunt. The bias cell does not start within such a run, so a 27 kohm resistor sinks
  the pump's reference of about 10 uA.
- The fall after the -200 ps comparison was first measured from 13 ns. At ff the flag falls
  less than 200 ps after FB, which arrives at 12.8 ns, so the measure found nothing. It starts at
  12.7 ns now, and the high-state checks are taken there too.

## Open points

- With REG1 off, both pull-downs are off and the shifter keeps its state only by leakage. That
  case is not in the testbench, so the level of LDW while REG1 is off is not known.
