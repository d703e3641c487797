# dalrail

dalrail is a clock PLL for the PHY of a wide stacked-memory interface. It synthesises 1.5 to
3.0 GHz (integer N = 6 to 12) from a 250 MHz reference on the ASAP7 0.7 V FinFET models, and it
carries its own regulators so that it stays quiet beside noisy logic: REG1 feeds the PFD and the
charge pump at 0.60 V, and REG2 feeds the ring oscillator alone at 0.55 V through a gate low-pass
that keeps the pass device's gate-source voltage quiet above the regulator's bandwidth. It is a
pre-layout design, written as hand-made SPICE subcircuits for ngspice.

```
            VDD 0.7 V (noisy) ----+-----------------+--------------------------------+
                                  |                 |                                |
                bias --VREF,IREF (filtered)--> REG1 0.60 V (VDD_CP)      REG2 0.55 V (VDD_VCO)
                                                 |                            |
 REF --[refbuf]--> pfd --UP,DN--> pump --> filter --VCTRL--> ring --OUT--> outbuf --CLKOUT--> spine
                    ^                                          ^ BAND        |  ^ CLK_EN, RSTB
                    +------FB-------------------[divider]<-----|---CKDIV-----+  |
```

## Results

Every figure below comes from the schematic (hand-written SPICE with estimated wire loads, no
layout). The run that made it is named as bench and corner. The sign-off benches (loop, vco, gate)
are from one whole `signoff run` of this configuration (verdict SIGNOFF OPEN, 40 minutes of wall
time on 8 cores); a block bench runs outside CI (`make reg`, `make pump` and so on). Random
jitter, bandwidth, phase margin, deterministic jitter and relock come from the phase-domain model,
which is not built yet, so those rows are open.

| row | limit | result | run | status |
|---|---|---|---|---|
| whole loop locks at N = 12, 3.0 GHz | locked | locked, REF to FB offset moving 11.6 ps over the last 16 cycles, LDW high | loop, tt | met |
| whole loop locks at every corner | locked | locked at ss 125 C (offset moving 10.0 ps); the ff -40 C deck stops in ngspice | loop, ss and ff | open |
| reference spur at 3.0 GHz | at most -35 dBc | -59.7 dBc at tt, -63.1 dBc at ss | loop, tt and ss | met at tt and ss, open at ff |
| power at 3.0 GHz, regulators included | at most 13 mW | 1.87 mW | loop, tt | met |
| lowest frequency, band 0 at 0.15 V | at most 1.5 GHz | 1.115 GHz at tt 25 C, worst 1.279 GHz at ff 125 C | vco, every corner and temperature | met |
| highest frequency, band 31 at 0.45 V | at least 3.0 GHz | 4.134 GHz at tt 25 C, worst 3.436 GHz at ss -40 C | vco, every corner and temperature | met |
| least band overlap | at least 25% | 58.1% at tt 25 C, worst 54.6% at ff 125 C | vco, every corner and temperature | met |
| supply step, 1%, VCTRL held | at most 0.05% | 0.065% | vco, ss 125 C | open |
| output gate glitches | 0 | 0 | gate, tt, ss and ff | met |
| S x abs(H_REG2), 1 to 100 MHz | budget -41 dB | -55.0 to -53.9 dB | vco, ss 125 C | within budget |

Block results against their first-cut targets:

| block | figure | target | result | run |
|---|---|---|---|---|
| bias | VREF | 0.40 V within 3% | 0.402 V, 0.396 to 0.404 V over corners and temperatures | block bench bias |
| REG1 | loop gain at 300 uA, ss 0.660 V, VREF +3% | at least 25 dB | 26.4 dB (24.9 dB at 1.5 times load) | block bench reg, ss |
| REG2 | dropout at 5 mA, ss 0.660 V, VREF +3% | regulates | 94 mV, loop gain 37.5 dB, phase margin 78 deg | block bench reg, ss |
| pump | UP/DN mismatch at 0.15 and 0.45 V, VDD_CP 0.582 V | within 5% | 0.05% and 0.26% (worst 2.8% at ff 125 C) | block bench pump, tt |
| pump | Icp at TRIM 21 | 42 uA | 42.5 uA | block bench pump, tt |
| PFD | lock pulse, LDW window | no dead zone, 100 ps | 43.5 ps, LDW high to +-54.7 ps of phase error | block bench pfd, tt |
| ring | range at tt 25 C | 1.2 to 3.6 GHz | 1.115 to 4.134 GHz, g 0.54 per V at 3 GHz, 2.09 mA | vco, tt 25 C |
| divider | N = 6, 9, 12 at 1.2 and 4.5 GHz | exact | exact at tt, ss, ff | block bench divider |
| outbuf | shortest output pulse | at least 40% of a period | 47.8% | gate, tt |

The tuning curves at tt (doc/tuning_tt.png, from the vco bench at tt 25 C) and the lock transient
at tt (doc/lock_tt.png, from the loop bench at tt) are made by doc/plots.py. Each block's design,
its results at every corner and the failures met on the way are in doc/notes/, and the review of
the plan is in doc/design_review.rst.

## Open points

- The whole-loop deck at ff and -40 C stops in ngspice with "timestep too small" at its operating
  point, whatever gmin or step is tried, so the loop has no figure there. A shunt of 10 Gohm on
  every node with a 3 ps step got a slice through, but it is not in the bench yet.
- The supply step misses its limit at ss and 125 C. Work on the bias cell alone cannot close it,
  since REG2's line share and the direct paths into the ring add up to more than the limit.
- A cold start at ss and 125 C leaves the ring far from its frequency long after the 128 ns
  fast-settle window of the start-up plan, so the controller must hold FS until its counts agree.
- A band chosen at one temperature end needs about 78 mV beyond the control window at the other
  (an estimate, not yet a bench).
- The controller, the preset, the phase-domain model, the mismatch bench and the logic's flow are
  not built yet. signoff/pending lists every open row and part with its reason.

## Running it

Two commands cover the usual work. The first runs the main job at the typical corner (the vco bench
and the whole transistor loop) and makes the plots. The second runs the unit tests and the whole
sign-off, which is what CI runs.

```
make typical
make check
```

`make check` needs `signoff`, the project's sign-off tool, on the PATH, with ngspice 45 and the
ASAP7 kit under `$PDK_ROOT`. Its last line is the verdict: only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which `make check`
prints first. The blocks' own benches outside CI are `make reg`, `make pump`, `make pfd` and
`make divider`, and `make cost` projects the CPU time of every sign-off bench at every corner.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one leaf block a file, and `pll.sp`, the top that connects them |
| bench/ | ngspice decks of the benches, the loop bench script and the behavioural blocks it can close the loop on |
| dalrail/ | the Python measurement code (edges, lock, spur, power) and the ngspice runner |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests of the measurement code, test cases and planted faults |
| doc/ | the design review, design notes, block results and plots with their generator |
