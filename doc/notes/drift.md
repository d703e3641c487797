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

Bench drift at ss (307 CPU s):

| N | chosen at | band | held at | needed VCTRL (V) | margin (mV) |
|---|---|---|---|---|---|
| 6 | -40 C | 5 | 125 C | 0.1825 | +32.5 |
| 9 | -40 C | 15 | 125 C | 0.0955 | -54.5 |
| 12 | -40 C | 26 | 125 C | 0.0743 | -75.7 |
| 6 | 125 C | 4 | -40 C | 0.4111 | +38.9 |
| 9 | 125 C | 12 | -40 C | 0.4791 | -29.1 |
| 12 | 125 C | 21 | -40 C | 0.5873 | -137.3 |

The upper bands run much faster hot than cold at the same VCTRL, so four of the six cases leave
the window, by up to 137 mV. This is larger than the 78 mV first estimated from the first-cut ring's
band tables. At ff the operating point of the -40 C band run (band 20 at 0.30 V) stops with
"timestep too small", the same stop as the whole loop at ff and -40 C, so there is no ff figure.

The cause lies in the ring's control transconductor, whose temperature slope moves every band.
Referencing it to a replica biased at a fixed 0.30 V is the fix we will try first. No ring change
has been made yet, so the row held_band_drift stays open.
