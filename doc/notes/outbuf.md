# Output buffer

Outbuf takes the ring's 0.55 V clock, shifts it to VDD, hands an ungated copy to the divider
and gates a second copy to the clock spine.

- The input stage is a 2-fin inverter on VDD_VCO, the only part of the block on that rail.
- The level shifter is a plain inverter on VDD. Its pmos keeps 0.15 V of gate drive when the
  input is high, and the leakage this leaves is below 1 uA at ss and 125 C. The nmos has an
  extra fin for its 0.55 V gate swing.
- CKDIV is two inverters after the shifter.
- The gate is a nand of the clock with the retimed enable, followed by a 10/8-fin driver for
  the spine load (spine_f of wire and an 8-fin inverter).
- The enable is retimed by a static falling-edge master-slave flip-flop. The slave is
  transparent while the clock is low, so the retimed enable can only change while CLKOUT is
  held low, and every pulse that leaves is a whole clock high phase. RSTB clears both latches
  asynchronously, so CLKOUT is held low from power-up whatever state the latches come up in.

The master's clock runs two inverters behind the slave's. At the rising edge the slave is shut
before the master opens, so an enable edge can never race through while the output is high.
At the falling edge both are open for two inverter delays, which does no harm because the
output is low then. An enable edge that arrives within a few ps of the sampling edge has the
whole low phase (over 100 ps at 4.5 GHz) to resolve before the nand opens.

| port | direction | function |
|---|---|---|
| VDD | supply | 0.7 V, level shifter onward |
| VDD_VCO | supply | 0.55 V, input stage only |
| VSS | supply | ground |
| IN | in | ring output, 0.55 V swing |
| EN | in | output enable, asynchronous to the ring |
| RSTB | in | clear of the retiming flip-flop, active low, asynchronous |
| CKDIV | out | ungated clock to the divider |
| CLKOUT | out | gated clock to the spine |

The block has 46 devices. The input stage and the level shifter, with the wire loads of in_b and
clk_ls, are a cell of their own, outbuf_front, which outbuf instantiates. They are all of outbuf
that loads the ring, so the vco, mismatch and drift benches instantiate outbuf_front alone and
share its one definition with outbuf. signoff carries outbuf_front into the netlist of every bench
that holds outbuf, so a bench must never list or instantiate both, which would define outbuf_front
twice.

| outbuf_front port | direction | function |
|---|---|---|
| VDD | supply | 0.7 V, level shifter |
| VDD_VCO | supply | 0.55 V, input stage |
| VSS | supply | ground |
| IN | in | ring output, 0.55 V swing |
| OUT | out | clock at VDD swing, in phase with IN (clk_ls inside outbuf) |

## Gate testbench

The gate testbench holds the bias cell, the ring and outbuf, with VDD_VCO from an ideal 0.55 V
source in place of REG2 and VCTRL at 0.30 V behind the loop filter's resistor. EN comes from a
2-fin inverter on VDD, as the controller drives it. RSTB and the band lines drive gates alone and
come from sources with the corner's edge time behind the on-resistance of the inverter that each
replaces, 3.6 kohm for RSTB and 1.8 kohm for a band line (the 2-fin and 4-fin PMOS at tt,
measured for the vco testbench in the ring note, third cut). CLKOUT drives spine_f of wire and an
8-fin inverter, and CKDIV drives 0.7 fF (scaled by cap_scale) in place of the divider. The
testbench makes four runs, each started with the retiming latches in a different state by .ic
and RSTB low for the first 1 ns:

- run 0 measures bands 4, 12, 20 and 28 and picks the bands nearest 3.0 and 1.5 GHz;
- runs 1 and 2 raise EN at 16 positions over one ring period, each held for 1.5 periods, and
  run 1 adds 21 positions in 2 ps steps across the sampling edge found by the first 16;
- run 3 drops EN, waits two reference cycles (8 ns) and steps the band from 13 to 28 at 16
  phases of the band 13 period, returning to 13 between steps, then enables the output at 28.

A glitch is a CLKOUT edge before the first enable of a run, an edge later than one ring
period plus 150 ps after EN fell and before it rises again, or a high or low pulse shorter than
40% of the ring period around it. The transient runs from the stimuli set while it is paused,
so the enable and band positions follow the simulated ring phase.

The divider is left out because it only loads CKDIV, and its 136 devices took about half of
each run's CPU time. In run 0 of the ss deck (commit 737ed59, run directly in ngspice), the
delay from IN to the clock at the output nand was 25.13 ps both with the divider and with 0.8,
1.5 or 2.5 fF in its place, and the four probed bands ran at the same frequencies to five
digits. The divider gave CKDIV 20-80% edges of 5.9 ps rising and 5.7 ps falling, and 0.8 fF
gave 6.1 and 6.0 ps, so about 0.7 fF stands for it.

Every run is held to a maximum step of 3 ps, and the step stays at that ceiling, so a run costs
in proportion to its simulated time. The four runs simulate about 115 ns (6, 41, 35 and 32 ns for
runs 0 to 3 at tt). The fine sweep starts two periods after the coarse one ends, and each band
step is placed 0.1 ns after the pause that reads the ring phase, which spares about 1 ns at ff.
Every enable position, hold time and band step is kept, and only idle time between them is
shorter. The matrix is solved with KLU.

The ceiling is set by convergence at ff and -40 C, not by the ring period. At 3.0 GHz, 4 ps
would still give about 80 steps a period, and the clean testbench ran through at ff with 4 ps in
every run. With the planted fault, though, 4 ps stopped run 2 at 29.8 ns with a time step too
small, whether runs 0, 1 and 3 took 3 or 4 ps. A 6 ps ceiling in run 2 stopped a clean trial deck
0.09 ns after RSTB rose. Every run therefore keeps 3 ps, because a fault run that stops gives the
row no value.

ngspice's meas misreads a crossing that falls between the first two time points after from= and
returns a time several ps early (ring note, third cut). The first ring edge after RSTB rises and
the first CLKOUT edge after each enable edge are therefore counted from five steps before that
point, and a crossing found before it is skipped. The fine sweep's CLKOUT latency was at least
20 ps even with the planted fault (ff, -40 C), about seven steps, so those measures were not
exposed. The first ring edge can fall anywhere on the grid, and it sets the period from which the
fine sweep is placed and the ring frequencies in the results. At tt both frequencies came out the
same to the digits printed before and after the change.

## Design failures

- The testbench's first operating point did not converge with an ideal 5 uA source on the
  ring's IREF pin. The ring's IREF now comes from the bias cell, whose IREF_VCO is a real
  nmos sink.
- A bare operating point without the start state failed at ff, so the script reads the supply
  and edge values from the sources instead of running one.
- At ff and -40 C the operating point with the start state still failed, on internal nodes of
  off devices. A 10 Gohm shunt on every node (rshunt) cures it.
- With a 5 ps maximum step the transient aborted at ff (time step too small, on quiet nodes
  such as EN). A 3 ps step runs through, at about 1.5 times the CPU time. In a trial at ff
  with the divider already replaced, a 5 ps step still stopped each of the four runs, between
  1.0 and 6.2 ns.
- The testbench took 418 to 465 CPU s a run (commit 737ed59), most of it in the divider,
  which only loads CKDIV. It is replaced by its CKDIV load, which halves the cost. No figure
  moved by more than 0.4 ps or 0.3% of a period.
- With EN also a source behind 3.6 kohm, one event of the fine sweep at ff and -40 C read a
  latency of 9 ps and an enable position 23 ps after the ring edge, as if a falling EN edge had
  been counted as a rise. The cause was not traced. EN keeps its inverter, because the latch
  samples that edge.
- A 4 ps ceiling, which the clean runs took at every corner, stopped the faulted run at ff, so
  the ceiling stays at 3 ps (see above).

## Results

With the input stage and level shifter moved into outbuf_front (commit 6528deb), the gate
testbench at tt printed the same figures as commit 680e772 to the last digit: no glitch, a
shortest pulse of 47.806%, bands 19 and 3 at 2.977 and 1.525 GHz, the sampling edge at 190.5 ps
with a 1.96 ps window, and 48.472 ps from IN to CLKOUT. Its log differs only in the name of the
node in_b (xout.xfront.in_b). The run took 95.8 CPU s against 101.5 s (`signoff sim
signoff/dalrail.toml gate --corner tt`, user and system, load average 3.2 to 3.9). The planted
fault's patch now names the lines of the output gate as they stand. Applied to a copy of commit
6528deb, it gave 39 glitches (37, 2, 0) at tt with a shortest pulse of 2.34%, as before, for
123.5 CPU s (load average 6.3 to 6.9).

Gate testbench at commit 451f317, with RSTB and the band lines driven by sources behind the
drivers' on-resistance and KLU (schematic, bias cell and ring from spice/, `signoff sim
signoff/dalrail.toml gate --corner C`, user and system CPU seconds of one thread). The CPU column
gives the deck of 7323014 beside it, run at the same time where both are given, with the load
average on 8 cores:

| corner | bands for 3.0 / 1.5 GHz | ring GHz | glitches (enable, band, start-up) | shortest pulse | IN to CLKOUT | sampling edge after IN rise | sampling window | CPU, against 7323014 | load |
|---|---|---|---|---|---|---|---|---|---|
| tt, 25 C | 19 / 3 | 2.977 / 1.525 | 0 (0, 0, 0) | 47.8% | 48 ps | 190.5 ps | 1.96 ps | 104.8 s, 113.7 s | 3.4 to 4.0 |
| ss, 125 C | 24 / 5 | 3.023 / 1.507 | 0 (0, 0, 0) | 48.7% | 74 ps | 194.6 ps | 1.90 ps | 114.4 s | 3.0 |
| ff, -40 C | 16 / 1 | 2.979 / 1.473 | 0 (0, 0, 0) | 47.5% | 33 ps | 187.3 ps | 1.78 ps | 124.0 s, 138.2 s | 2.1 to 3.0 |

Side by side, the cost fell by 8% at tt and 10% at ff. The deck of 7323014 took 108.2 s at ss
earlier, beside its tt run at a load average of 1.9 to 4.5, so the ss pair is not comparable.
The sampling edge at ss moved by 1.9 ps, about one step of the fine sweep, and the shortest pulse
at ff by 0.22% of a period. Every other figure moved by at most 0.1 ps.

With the planted fault, commit 451f317 gave 39 glitches (37, 2, 0) at tt with a shortest pulse of
2.3% for 112.6 s, 31 glitches (29, 2, 0) at ss with 0.2% for 118.7 s, and 36 glitches
(34, 2, 0) at ff with 0.9% for 129.3 s. The ff run was made on the same deck built by hand from
commit 9a1d68f before it was committed. The deck of 7323014
gave 39 (37, 2, 0) and 2.3% at tt for 133.4 s.

A 4 ps ceiling in every run (commit 9a1d68f) was checked against these 3 ps runs. At ff it cut
the cost by about a quarter (104.7 s against 137.6 s, partly side by side), and the clean figures
moved by up to 1.6 ps (sampling edge at tt) and 1.1 ps (IN to CLKOUT at ff). With the fault it counted 29 glitches (27, 2, 0) at tt instead of 39, since
fewer fine-sweep positions cut a pulse below 40%, and at ff it stopped, as given above.

Gate testbench at commit 7323014, with the divider replaced by its CKDIV load (schematic, bias
cell and ring from spice/, `signoff sim signoff/dalrail.toml gate --corner C`, user and system
CPU seconds of one thread, measured beside other runs on the machine):

| corner | bands for 3.0 / 1.5 GHz | ring GHz | glitches (enable, band, start-up) | shortest pulse | IN to CLKOUT | sampling edge after IN rise | sampling window | CPU |
|---|---|---|---|---|---|---|---|---|
| tt, 25 C | 19 / 3 | 2.977 / 1.525 | 0 (0, 0, 0) | 47.8% | 48 ps | 190.5 ps | 1.95 ps | 199 s |
| ss, 125 C | 24 / 5 | 3.023 / 1.507 | 0 (0, 0, 0) | 48.6% | 74 ps | 196.5 ps | 1.96 ps | 195 s |
| ff, -40 C | 16 / 1 | 2.979 / 1.473 | 0 (0, 0, 0) | 47.2% | 33 ps | 187.2 ps | 1.76 ps | 217 s |

The same runs at commit 737ed59, with the divider, picked the same bands at the same
frequencies:

| corner | glitches (enable, band, start-up) | shortest pulse | IN to CLKOUT | sampling edge after IN rise | sampling window | CPU |
|---|---|---|---|---|---|---|
| tt, 25 C | 0 (0, 0, 0) | 47.8% | 48 ps | 190.5 ps | 1.97 ps | 465 s |
| ss, 125 C | 0 (0, 0, 0) | 48.6% | 74 ps | 196.6 ps | 2.01 ps | 418 s |
| ff, -40 C | 0 (0, 0, 0) | 47.5% | 33 ps | 187.3 ps | 2.17 ps | 463 s |

Earlier runs, with the divider in the testbench:

| corner | bands for 3.0 / 1.5 GHz | ring GHz | glitches (enable, band, start-up) | shortest pulse | IN to CLKOUT | sampling edge after IN rise | CPU |
|---|---|---|---|---|---|---|---|
| tt, 25 C | 19 / 2 | 2.997 / 1.445 | 0 (0, 0, 0) | 47.8% | 48 ps | 190 ps | 305 s |
| ss, 125 C | 22 / 4 | 3.039 / 1.525 | 0 (0, 0, 0) | 48.6% | 74 ps | 194 ps | 253 s |
| ff, -40 C | 17 / 1 | 2.998 / 1.445 | 0 (0, 0, 0) | 47.4% | 33 ps | 186 ps | 331 s |
| ss, -40 C | 27 / 5 | 3.000 / 1.476 | 0 (0, 0, 0) | 47.7% | 62 ps | 194 ps | 346 s |
| ff, 125 C | 13 / 0 | 2.964 / 1.410 | 0 (0, 0, 0) | 47.9% | 38 ps | 187 ps | 347 s |
| tt, -40 C | 22 / 3 | 3.028 / 1.470 | 0 (0, 0, 0) | 47.6% | 45 ps | 188 ps | 314 s |
| tt, 125 C | 17 / 2 | 2.995 / 1.478 | 0 (0, 0, 0) | 48.1% | 53 ps | 190 ps | 305 s |

The sampling edge is the enable position, at the EN pin, where the first output pulse moves
one period later. In every run it moved between two neighbouring 2 ps steps (1.76 to 2.17 ps
apart at the pin) with no pulse shortened on either side, so the sampling window is within one
step.

With the planted fault that feeds EN straight to the output nand, the testbench at commit
737ed59 counted 39 glitches at tt (37 in the enable sweeps, 2 when the output is enabled after
the band steps) and a shortest pulse of 2.3% of a period, for 407 CPU s. At commit 7323014 the
fault gives:

| corner | glitches (enable, band, start-up) | shortest pulse | CPU |
|---|---|---|---|
| tt, 25 C | 39 (37, 2, 0) | 2.3% | 205 s |
| ss, 125 C | 31 (29, 2, 0) | 0.1% | 206 s |
| ff, -40 C | 36 (34, 2, 0) | 0.2% | 205 s |

The band for 1.5 GHz is picked by interpolating four measured bands, so the run lands within
about 0.09 GHz of 1.5 GHz rather than on the nearest band exactly. At ff and 125 C band 0 is
used, with VCTRL held at 0.30 V.
