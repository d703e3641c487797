# Charge pump

## Design

The pump is source-switched, as in the separate-regulator PLL paper (section 2.1). Each switch sits
at the source of its current source, so the source gate stays at its bias and only a small node
moves when UP or DN changes. A half-size dummy with its drain and source on that node takes the
switch's channel charge. UPB and DND come from an inverter and a pass gate of equal delay, and each
dummy is driven from the other path, so switch and dummy move together.

| port | direction | use |
|---|---|---|
| VDD_CP | supply | REG1 output, 0.60 V |
| VSS | supply | ground |
| UP, DN | in | detector pulses, VDD_CP levels |
| IREF | bias | IREF_CP sink from the bias cell, 10 uA into the pin |
| T0 to T4 | in | pump trim, binary with T0 the LSB, 0.7 V levels |
| VCTRL | out | to the loop filter |

A diode-connected PMOS takes IREF from VDD_CP. It is copied once into an NMOS diode, and five binary
NMOS legs of 0.5 uA a fin feed the UP bias diode through NMOS switches in their drains. The switch
resistance therefore never sets a current, and ripple on the 0.7 V trim lines stays out of the
bias. The UP source is four times the bias diode, so Icp = TRIM x 2 uA and tracks VREF/R through
IREF_CP.

## Matching over the window

A FinFET source of 20 nm to 150 nm length changes its current by 14% to 30% between 0.10 V and
0.43 V across it, and no cascode fits in 0.13 V of headroom. We therefore match DN to UP with a
replica. A quarter-size copy of the output branch, both switches on, feeds its midpoint to an
amplifier whose other input is VCTRL. The amplifier drives the gate of the replica and output DN
sources, so the replica midpoint sits at VCTRL and the output DN current equals the UP current at
whatever voltage VCTRL has. VCTRL reaches only a gate.

The amplifier has an slvt NMOS pair, so it still works with 0.15 V at its inputs, and slvt PMOS
loads, so the pair stays saturated at 0.45 V. The DN sources are rvt to lift their gate voltage
above the pair's tail at the top of the window. A 1 pF capacitor on the DN gate sets the dominant
pole and holds the gate while the DN source node switches.

## Results

Bench pump, VDD_CP 0.582 V (REG1 trough with VREF off), TRIM 21, bias cell on the bench VDD, filter
as load, VCTRL held by a bench source. Currents are DC with one switch held on, and Icp at each
trim code is the mean of UP and DN at 0.30 V. The bench runs with a 1 Gohm shunt on every node for
DC convergence, which lowers Icp by about 2% against a run without it.

| corner | temp (C) | UP 0.15 V (uA) | DN 0.15 V (uA) | mismatch 0.15 V (%) | UP 0.45 V (uA) | DN 0.45 V (uA) | mismatch 0.45 V (%) |
|---|---|---|---|---|---|---|---|
| tt | 25 | 43.7 | 43.7 | 0.05 | 39.1 | 39.0 | 0.26 |
| tt | -40 | 41.6 | 41.6 | 0.09 | 38.1 | 38.0 | 0.30 |
| tt | 125 | 47.8 | 48.0 | -0.32 | 40.6 | 41.6 | -2.35 |
| ss | 125 | 39.3 | 39.4 | -0.21 | 33.3 | 33.8 | -1.50 |
| ss | -40 | 34.3 | 34.3 | 0.09 | 31.5 | 31.4 | 0.32 |
| ff | -40 | 52.2 | 52.2 | 0.09 | 47.7 | 47.6 | 0.31 |
| ff | 125 | 60.0 | 60.2 | -0.36 | 51.1 | 52.5 | -2.76 |

| corner | temp (C) | Icp TRIM 1 (uA) | TRIM 21 | TRIM 31 | lock charge (fC) | pulses (ps) | quiescent (uA) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt | 25 | 2.24 | 42.5 | 61.6 | 0.31 | 42 | 37.5 | 20.4 |
| tt | -40 | 2.09 | 40.5 | 58.8 | 0.27 | 37 | 36.2 | 23.55 |
| tt | 125 | 2.66 | 46.3 | 66.5 | 0.54 | 46 | 40.0 | 25.85 |
| ss | 125 | 2.15 | 38.1 | 54.6 | 0.51 | 59 | 33.0 | 21.56 |
| ss | -40 | 1.72 | 33.4 | 48.6 | 0.26 | 48 | 29.9 | 23.74 |
| ff | -40 | 2.62 | 50.7 | 73.7 | 0.30 | 29 | 45.3 | 25.47 |
| ff | 125 | 3.36 | 58.0 | 83.3 | 0.58 | 37 | 50.0 | 22.93 |

The crossings, ff at 125 C with VDD 0.665 V and ss at -40 C with VDD 0.735 V (VDD feeds the bias
cell only), give -0.37% and 0.09% at 0.15 V, -2.77% and 0.32% at 0.45 V, and Icp 57.8 and 33.5 uA
at TRIM 21.

Every row meets the 5% matching target at both window ends. The worst case is 2.8% at 0.45 V, ff and
125 C, where the amplifier's pair has least drain headroom. Icp falls about 10% from 0.15 V to
0.45 V because the up source leaves saturation. Icp x R stays within 0.24 to 0.28 V over the rows,
since the bias current follows 1/res_scale. Icp rises about 14% from -40 to 125 C at tt, partly in
the bias cell and partly in the mirror chain, whose diodes and copies sit at different drain voltages.

The lock charge is the net charge per reference cycle with both switches pulsed for equal widths
(bench pulse generator, VCTRL at 0.30 V). It is always positive. Pulsed alone at tt, the up side
delivers about 20% more than its width times Icp and the down side 2% more. The up source node
carries the 48-fin long-channel source and keeps discharging into VCTRL for a few picoseconds after
its switch opens. In the loop the lock charge becomes a static phase offset of about 7 ps at tt
(FB early), through the detector gain given in the detector note.

The quiescent figure is the VDD_CP current with both switches off at TRIM 21, bias mirrors,
replica and amplifier included. The CPU figure is the user time of the whole bench run.

## Design failures

- The first operating point failed at ff and -40 C with both switches off. The switched source
  nodes were held only by sub-threshold leakage, and with the dummies' internal nodes the matrix
  was singular. Each node now has a 100 Mohm park resistor to its own rail, which passes a few nA.
  At ss and -40 C the DC point with one switch on still failed, and so did the detector and pump
  together with EN low at tt. The compiled model adds no gmin to internal nodes, so the benches
  carry a 1 Gohm shunt on every node (rshunt). A deck that holds the pump needs the same.
- The first lock-charge runs used a zero-volt sense source in series with the VCTRL hold source.
  One run stopped at a source breakpoint with a time step of 1e-24 s. The benches now read the
  current of the hold source itself.
