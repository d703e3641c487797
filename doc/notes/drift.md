# Held band over temperature

The controller chooses each N's band once, at cold start, and keeps it while locked. The band must
therefore still reach its frequency inside the control window (0.15 to 0.45 V) when the die has
moved to the other end of the temperature range.

## Bench

Bench drift runs bias, REG2, the ring and outbuf's input stage and level shifter at its corner's
process, supply and passives, and sets each deck's temperature itself (-40 or 125 C, checked against the simulator's
own temperature in every deck). For N = 6, 9 and 12 (1.5, 2.25 and 3.0 GHz) it chooses the band at
one end by the controller's rule at 0.30 V (five binary steps, then the nearer of the kept band and
the one above) and then searches, by secant steps from 0.30 V, the VCTRL at which that band gives
the frequency at the other end. The figure margin_mv is the least distance of those voltages inside
the window's nearer edge, negative when outside. Each run starts from its own operating point,
which the ring note shows reads 0.3 to 0.5% off a continuous sweep, about 10 mV of VCTRL.

For the operating point two adjacent ring stages (r1 and r2) are held at 0 and 0.5 V. A deck that
stops short of its stop time is run again with r3 and r4 held, then with r5 and r1, and the log
keeps each failed attempt. So far every such stop was in the operating point. The hold does not move the figure, since band 16 at ff
and -40 C read 2.98443 GHz with r1 and r2 held and with r3 and r4 held (1 ppm apart, 2.8 ns runs in
build/rotcheck).

The deck is cut in the same way as the vco bench's (ring note, section "Third cut"). Each logic pin
is a source behind the on-resistance of the controller's output inverter. A band line holds one
level for the whole run, so it takes the value of the device that is on (1.8 kohm high, 1.3 kohm
low). Of outbuf only the input stage and the level shifter are kept, with their wire loads, as the
cell outbuf_front that outbuf itself instantiates (output buffer note). The rest of outbuf, the
divider clock load and the spine stage sit on VDD behind the level shifter, and the bench used them
only to take the step ceiling from the CKDIV rise. With band 16 at 0.30 V and a 1 ps ceiling, the
cut deck and the whole deck of the bench's previous commit agree as follows (6 ns runs, frequency
over the periods after 1 ns, ring current through a sense source at the REG2 output, build/check):

| corner | frequency, whole deck (GHz) | cut deck (GHz) | ring current, whole (mA) | cut (mA) |
|---|---|---|---|---|
| ss 125 C | 2.4434347 | 2.4434317 | 3.228766 | 3.228764 |
| ff -40 C, r3 and r4 held | 2.9844454 | 2.9844460 | 4.093015 | 4.093017 |

With r1 and r2 held, the cut check deck at ff -40 C failed its operating point (the bench's own
deck, without the sense source, ran through), so both decks were compared with r3 and r4 held.

The step ceiling is 2.4/400 of the period of band 16 at 0.30 V, in 0.05 ps steps. That first run
takes 2 ps. Band 16 at 0.30 V (this bench) runs 2.40 to 2.63 times as fast as band 0 at 0.15 V
(the vco runs of the ring note's third cut) at ss and ff and both temperature ends, so the ceiling
is at or below the vco bench's 1/400 of band 0's period there. It came out at 2.5 ps (ss -40 C),
2.45 ps (ss 125 C), 2.0 ps (ff -40 C) and 1.95 ps (ff 125 C), against 2.5, 2.65, 2.0 and 2.1 ps on
the vco bench and 0.95 to 1.5 ps from the CKDIV rise. The bench finds its edges in the written table by linear interpolation
between time points, so the misread first crossing of ngspice's meas does not arise here.

## Results

Bench drift at ss on the ring with the centre replica (commit af9e277, run build/drift_ss_k13,
205 CPU s, and the same figures on commit 81742fe, run build/drift_ss_final, 211 CPU s):

| N | chosen at | band | held at | needed VCTRL (V) | margin (mV) |
|---|---|---|---|---|---|
| 6 | -40 C | 5 | 125 C | 0.2944 | +144.4 |
| 9 | -40 C | 14 | 125 C | 0.2738 | +123.8 |
| 12 | -40 C | 25 | 125 C | 0.2399 | +89.9 |
| 6 | 125 C | 5 | -40 C | 0.2729 | +122.9 |
| 9 | 125 C | 14 | -40 C | 0.3107 | +139.3 |
| 12 | 125 C | 24 | -40 C | 0.3475 | +102.5 |

The least margin is +89.9 mV, so the row held_band_drift is met at ss. The same band now runs
1.9% slower (band 4) to 3.5% faster (band 25) at 125 C than at -40 C, at 0.30 V. The chosen bands
are the same at both ends except for N = 12 (25 at -40 C, 24 at 125 C). The ring note gives the
cause and the change. A chosen band can sit up to half a step (1.4% near 3 GHz) from its target.
Taken at the worst end of that half step with g near 0.5 per V, the two N = 12 cases would keep
about 55 mV (an estimate, not a run).

The ring before the change (commit ee58aca, run build/drift_ss_base, 229 CPU s) gave the
following, the same as the first run of the bench:

| N | chosen at | band | held at | needed VCTRL (V) | margin (mV) |
|---|---|---|---|---|---|
| 6 | -40 C | 5 | 125 C | 0.1825 | +32.5 |
| 9 | -40 C | 15 | 125 C | 0.0955 | -54.5 |
| 12 | -40 C | 26 | 125 C | 0.0743 | -75.7 |
| 6 | 125 C | 4 | -40 C | 0.4111 | +38.9 |
| 9 | 125 C | 12 | -40 C | 0.4791 | -29.1 |
| 12 | 125 C | 21 | -40 C | 0.5873 | -137.3 |

An intermediate ring, with the replica's sink equal to its diode (commit cc4ff4b, run
build/drift_ss_r1, 257 CPU s), gave +36.9 mV (band 26 chosen at -40 C needed 0.1869 V at 125 C).

With outbuf's front end taken from the cell outbuf_front (commit 6528deb) in place of the deck's
copy (commit 680e772), bench drift at ss printed the same log line for line, every band frequency
and needed VCTRL included, and the same least margin of 90.48 mV. Only the CPU time differed,
83.5 s against 89.6 s (user and system, load average 4.1 to 7.8 on 8 cores). In both runs the
deck of band 15 at 0.30 V and -40 C failed its operating point with r1 and r2 held and ran through
with r3 and r4.

Bench drift at ff with the ring holds of the Bench section (commit 78a5fb0, run
build/drift_ff_hold, 277 CPU s):

| N | chosen at | band | held at | needed VCTRL (V) | margin (mV) |
|---|---|---|---|---|---|
| 6 | -40 C | 1 | 125 C | 0.3931 | +56.9 |
| 9 | -40 C | 8 | 125 C | 0.3178 | +132.2 |
| 12 | -40 C | 16 | 125 C | 0.2632 | +113.2 |
| 6 | 125 C | 2 | -40 C | 0.2110 | +61.0 |
| 9 | 125 C | 8 | -40 C | 0.3204 | +129.6 |
| 12 | 125 C | 15 | -40 C | 0.3647 | +85.3 |

The least margin is +56.9 mV, so the row held_band_drift is met at ff as well. Two of the 37 decks
(band 18 at 0.30 V and band 2 at 0.15 V, both at -40 C) failed in their operating point with r1
and r2 held and ran with r3 and r4 held. At 0.30 V, band 1 runs 4.2% slower at 125 C than at -40 C, band 2
3.4% slower, band 4 2.0% slower (1.9% at ss), band 8 the same and band 16 2.7% faster. N = 6 falls
on bands 1 and 2 at ff, where the slope is steepest, so it keeps the least margin. The same bench at ss on this commit (run
build/drift_ss_hold, 217 CPU s, no failed start) gave the ss table above again, +89.9 mV.

A run at tt, which holds no row, stopped in the same way at the operating point of the -40 C run of
band 3 at 0.292 V (run build/drift_tt, 178 CPU s). With the ring holds the same deck ran with r3
and r4 held, and the bench gave +83.7 mV (commit 09a3cde, run build/drift_tt_hold, 213 CPU s):

| N | chosen at | band | held at | needed VCTRL (V) | margin (mV) |
|---|---|---|---|---|---|
| 6 | -40 C | 3 | 125 C | 0.3388 | +111.2 |
| 9 | -40 C | 11 | 125 C | 0.2893 | +139.3 |
| 12 | -40 C | 20 | 125 C | 0.2629 | +112.9 |
| 6 | 125 C | 3 | -40 C | 0.2929 | +142.9 |
| 9 | 125 C | 11 | -40 C | 0.3067 | +143.3 |
| 12 | 125 C | 19 | -40 C | 0.3663 | +83.7 |

At tt a band at 0.30 V runs 3.7% slower (band 2) to 3.6% faster (band 24) at 125 C than at -40 C.

## Cost

The cut deck of the Bench section (commit 27d2074) takes 44 to 60% less CPU time than the
previous deck. User and system CPU of `signoff sim signoff/dalrail.toml drift --corner C` on 8 cores
beside other work, the bench's previous commit (c620de5) against the cut deck. In the first rows
the previous deck ran at ss and ff together and then the cut deck did the same, and in the
side-by-side rows each corner's two decks ran together:

| corner | runs | load average | CPU, previous deck (s) | CPU, cut deck (s) | ngspice runs | margin_mv, previous | margin_mv, cut |
|---|---|---|---|---|---|---|---|
| ss | apart (build/base_ss, build/new_ss) | 1.9 to 5.2, 4.7 to 5.6 | 213.0 | 120.1 | 39, 40 | 89.88 | 90.48 |
| ff | apart (build/base_ff, build/new_ff) | 1.9 to 4.9, 4.6 to 5.2 | 283.5 | 137.1 | 39, 37 | 56.93 | 56.87 |
| ss | side by side (build/pair_main_ss, build/pair_new_ss) | 3.2 to 3.7 | 257.1 | 131.0 | 39, 40 | 89.88 | 90.48 |
| ff | side by side (build/pair_main_ff, build/pair_new_ff) | 3.5 to 3.9 | 273.2 | 109.9 | 39, 37 | 56.93 | 56.87 |

The two runs of each deck at each corner gave the same figures to every digit printed, so the
figure has no run-to-run spread of its own, and the moves below come from the deck. Side by side,
the cut deck took 51% (ss) and 40% (ff) of the previous deck's CPU time.

- Every needed VCTRL moved by 0.6 mV or less, and the chosen bands are the same in all twelve
  cases. margin_mv moved by +0.60 mV at ss (N = 12, band 25 chosen at -40 C) and by -0.06 mV at
  ff (N = 6, band 1 chosen at -40 C).
- On the 31 decks that both runs made at each corner, the frequencies read 0.010% lower on average
  at both corners, from -0.044 to +0.067% at ss and -0.044 to +0.014% at ff (four printed
  digits). This is the coarser grid, as on the vco bench, because the cut alone moved band 16 by
  1.2 ppm or less at a 1 ps ceiling (Bench section). At a gain near 0.5 per V, 0.044% is about
  0.9 mV of VCTRL.
- At ss the -40 C run of band 15 at 0.30 V failed its operating point with r1 and r2 held and ran
  with r3 and r4 held, which adds one deck. At ff none failed, where the previous deck had two.

## Stops at ff

At ff the bench stopped at the operating point of the -40 C run of band 18 at 0.30 V, with
"timestep too small" at node en. The cause is the Newton runaway of the loop note (Cause of the
stops), and no single line of the start state is to blame. We ran the operating point and the
first 30 ps of every band at 0.30 V at both temperatures with the decks of run build/drift_ff_base
(64 decks a start state at ff, 59 to 93 CPU s a set, in build/sweep):

| start state | failed decks |
|---|---|
| the bench's own | band 18 at -40 C |
| the same, with `itl1=500` | band 18 at -40 C |
| r3 and r4 held in place of r1 and r2 | band 2 at -40 C |
| r5 and r1 held | band 3 at -40 C |
| every node given the converged values of band 16 as first guesses | bands 19 and 22 at -40 C |

Every failure in the table is in the operating point. With the bench's own start the first plain
Newton solve failed in all 64 decks, and gmin stepping found the point in all but one. The
suspects in the start state were tried on 2 ps runs, which only moved the failures:

- With the bench's own start, band 8 (in its first step) and band 18 at -40 C failed.
- With outbuf's latch nodes set to VDD in place of 0.7 V, band 13 at -40 C and bands 6 and 20 at
  125 C failed.
- Without the latch lines, bands 14 and 26 at -40 C and band 30 at 125 C failed.

The latch lines and EN's first guess were therefore kept as they were. Because each start state
fails on different decks, a failed deck is run again with the ring held at another pair of
stages, as described under Bench. A deck that fails with all three holds still stops the bench.
