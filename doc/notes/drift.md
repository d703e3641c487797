# Held band over temperature

The controller chooses each N's band once, at cold start, and keeps it while locked. The band must
therefore still reach its frequency inside the control window (0.15 to 0.45 V) when the die has
moved to the other end of the temperature range.

## Bench

Bench drift runs bias, REG2, the ring and outbuf's load at its corner's process, supply and
passives, and sets each deck's temperature itself (-40 or 125 C, checked against the simulator's
own temperature in every deck). For N = 6, 9 and 12 (1.5, 2.25 and 3.0 GHz) it chooses the band at
one end by the controller's rule at 0.30 V (five binary steps, then the nearer of the kept band and
the one above) and then searches, by secant steps from 0.30 V, the VCTRL at which that band gives
the frequency at the other end. The figure margin_mv is the least distance of those voltages inside
the window's nearer edge, negative when outside. Each run starts from its own operating point,
which the ring note shows reads 0.3 to 0.5% off a continuous sweep, about 10 mV of VCTRL.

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

At ff the bench stops at the operating point of the -40 C run of band 18 at 0.30 V ("timestep too
small" at node en), after ten bands had run (run build/drift_ff, 78 CPU s). This is the same stop
as before the change, and as the whole loop at ff and -40 C, so there is still no ff figure.

A run at tt, which holds no row, stopped in the same way at the operating point of the -40 C run of
band 3 at 0.292 V (run build/drift_tt, 178 CPU s). Before it stopped, the three bands chosen at
-40 C (3, 11 and 20) needed 0.339, 0.289 and 0.263 V at 125 C, inside the window by 111, 139
and 113 mV, and a band at 0.30 V ran 2.3% slower (band 4) to 3.6% faster (band 24) at 125 C than
at -40 C.
