# Cold start

## Bench

Bench coldstart starts bias, REG2 and the ring from EN on transistors, with outbuf on the ring's
output (its EN low, RSTB asserted) and the same loads as the vco bench. The sequence follows the
controller's start-up:

- At t = 0 the supplies are up and EN is low.
- EN rises at 1 ns and FS rises with it. Both come from inverters on VDD driven by bench sources
  with 50 ps edges.
- FS falls 128 ns later (32 reference cycles).
- BAND is held at 16, and VCTRL is held at 0.30 V by a bench source through 1 kohm, standing for
  the preset.

The operating point with EN low converges without a start state, since VDD_VCO is down and the
ring draws nothing. A 1 Gohm shunt on every node (rshunt) is needed at ff and -40 C.

The frequency is taken from the ring output's rising edges at half of VDD_VCO, averaged over
windows of 64 periods, and each window is dated by its last edge. The settled value is the mean of
the last fifth of the windows. It counts as settled only if the two halves of that tail agree
within 0.02% and every window in it lies within 0.1%. The settling time is then the end of the last
window outside 0.1%, counted from EN. The error at FS release is that of the window in which FS
falls.

## Results

Bench coldstart, one run per corner at the corner's own temperature. Settling is counted from EN
and FS falls 128 ns after EN.

| corner, temperature | ring start (ns) | error at FS release (%) | settled frequency (GHz) | settling to 0.1% (ns) | tail drift (%) | run length (us) | CPU (s) |
|---|---|---|---|---|---|---|---|
| ff -40 C | 33.4 | -0.39 | 2.866 | 418 | 0.015 | 0.70 | 2427 |
| ss 125 C, first-cut ring | 79.4 | not settled | not settled (0.860 at the end) | not settled | 3.4 | 1.30 | 2951 |
| ss 125 C, present ring | 114.3 | not settled | not settled (0.540 at the end) | not settled | 1.38 | 1.60 | about 3300 |

At ff and -40 C the ring starts 33 ns after EN, well inside the FS window. When FS falls the
frequency is 0.39% low and it then rises with a time constant of roughly 200 ns, far shorter than
the 1.4 us of the filtered lines at this corner. Its last window outside 0.1% ends 418 ns after
EN. The two halves of the tail still differ by 0.015%, and the window log shows the steps between
windows shrinking by about 0.6 per 90 ns, so the true final value is likely about 0.03% above the
tail mean and the settling time to 0.1% of it somewhat later than 418 ns. VREF ends at 0.4001 V and
VDD_VCO at 0.5503 V.

At ss and 125 C the ring starts 79 ns after EN, 49 ns before FS falls, but it is still far from
its frequency at the end of the run. The first whole window (ending 185 ns after EN) is 30% below
the tail mean, and the frequency then climbs over the whole run, still by 3.4% between the two
halves of the tail, where the windows are about 0.86 GHz. VREF (0.3987 V) and VDD_VCO (0.5537 V)
have settled by then, so the slow climb must come from a filtered current line, the bias cell's
IREF_VCO line or the ring's own NF line (time constants of 3.2 and 2.9 us at ss), that FS did not
bring to its final value within the 128 ns window. The bench saves both lines, but this run did
not print them and the line at fault is not yet confirmed. The run gives no settled value, so no
settling time or error at FS release is reported for it. This is a design failure of the start-up
at ss and 125 C and is open.

On the present ring (larger NF filter) at ss and 125 C the ring starts 114 ns after EN and runs
at about 0.54 GHz at band 16, against 2.60 GHz in the model bench at the same corner. After FS
falls the window error goes from -5.6% to +0.95% of the tail mean over 1.2 us, climbing about 0.8%
per window and not yet slowing, so no settling time or error at FS release can be given. VREF ends at
0.3983 V and VDD_VCO at 0.5526 V. The climb matches the NF line still charging through Rf. The
33 uA copy needs about 175 ns to slew the 19.2 pF of Cf at this corner, longer than the bench's
128 ns FS window. The controller does not release FS after 128 ns. It holds FS until two 64-cycle
counts are plausible (17 to 106) and agree, which is at least 131 cycles (524 ns), and a ring at
0.54 GHz gives counts of about 11, so FS would stay high. The bench's FS window should therefore
follow the controller's rule before its ss figure is taken as the design's.

## Model

The model's cold start (dalrail/coldstart.py) follows the sequencer edge by edge at N = 12 with
two synchroniser stages, and then places the band search and both gain counts of every N on the
same drift. The drift is one decaying term from FS release, held at its release value while FS is
high. Its time constant is the slower of two poles fitted to the model bench's IREF_VCO line
transfer (core_ac_iref.txt), which passes the bias cell's oscillator sink filter and the ring's
NF filter. Both poles come from the model bench runs of the last whole sign-off run. The g error adds the drift
between the two gain counts to one count of quantisation, against the 2% of the g estimate.

| corner | line poles (us) | drift at release | FS release (us) | calibration start (us) | error then (%) | worst g error (%) | band changes |
|---|---|---|---|---|---|---|---|
| tt | 2.28, 1.95 | -5% (assumed) | 0.784 | 18.38 | -0.002 | 0.87 | 0 |
| ss | 3.33, 2.89 | -5% (assumed) | 0.784 | 18.38 | -0.025 | 0.97 | 0 |
| ss | 3.33, 2.89 | -19.2% (fit to the ss window log) | 0.784 | 26.58 | -0.008 | 0.97 | 0 |
| ff | 1.42, 1.30 | -5% (assumed) | 0.784 | 14.28 | -0.0004 | 0.84 | 0 |

The release edge is the rule's minimum plus one short count (the ring starts after the first
count begins). The 1024-cycle agreement holds calibration back until the drift between counts is
below one count (about 0.1% at ss), so the error left at calibration is small at every corner.
Note that the ss row fitted to the window log is a poor fit. The free time constant was not
resolved (its spread is 7 times its value), so the pole's 3.33 us was taken, and the log rises
almost linearly. The model also takes the band-16 frequency of the model bench, 2.60 GHz at ss,
so its FS release does not see the 0.54 GHz of the cold-start bench. The ss model figures are
therefore not yet a match for the transistors.

## Not run

- ss at -40 C and ff at 125 C, the other temperature end of each corner, and tt. Each run takes
  about 40 CPU minutes and only two could run at once in the time available.
- Runs long enough for the filtered lines to settle fully. The low-passes on IREF_VCO, VREF and
  the ring's own bias line have time constants of 1.3 to 1.4 us at ff and 2.9 to 3.2 us at ss,
  and at 1 to 1.5 ps steps a run of several time constants would take hours.


## Simulation failures

The transient stops with a time step too small (1e-23 s, reported on a quiet node such as EN) as
soon as the ring starts, unless the step is held very short:

| corner, temperature | maximum step | result |
|---|---|---|
| ss 125 C | 8 ps | stops at 88 ns |
| ss 125 C | 3 ps | stops at 110 ns |
| ss 125 C | 1.5 ps | runs through |
| ff -40 C | 8, 4, 3, 2 and 1.5 ps | stops between 34 and 41 ns |
| ff 125 C | 8 ps | stops at 33 ns |
| ff -40 C | 1 ps | runs through |

The failure is abrupt. The step stays at its ceiling up to the last point and then collapses, so it
looks like a bad model evaluation rather than a stiff waveform. It does not depend on REG2. It
stays with REG2 replaced by an ideal supply ramp, with outbuf replaced by a small capacitor, with REG2's MOS resistor and
MOS capacitor replaced by ideal parts, with Gear or backward Euler, with KLU, and with a larger
itl4, abstol, gmin or a smaller xmu. The ring itself starts from a balanced state, and a small bench
current on one stage node did not help either. With the step held to 1.5 ps at ss and 1 ps at ff
the runs go through. Short slices cost 1.7 CPU seconds per simulated nanosecond at ss and 3.2 at
ff, and the run lengths of 1.3 and 0.7 us were chosen from them for about 40 CPU minutes. Once the
ring runs the cost rises, and the whole runs took 2.3 and 3.5 CPU seconds per nanosecond.

## Against the start-up plan

The architecture's start-up releases FS after 32 reference cycles and then repeats 64-cycle
counts of FB until two in a row agree within one count. Those counts start when FS falls, 128 ns
after EN. At ff and -40 C the frequency is then 0.39% low and reaches 0.1% of its final value only
about 290 ns later, so the first count runs entirely, and the second partly, while the frequency
is outside 0.1%. The counts could therefore start, and agree, before the frequency is within 0.1%.
A 64-cycle count resolves only about 1.6% (one count in 64), so two counts will agree on a
frequency that is still 0.4% off, and a band search that trusted them would carry that error.

The controller's start-up rules keep FS asserted until the counts are non-zero and stable, then
wait at least five time constants of the bias low-passes (5.3 us) before the 1024-cycle counts
that start calibration. At ff the frequency is within 0.1% about 420 ns after EN, well inside
that wait.

At ss and 125 C the frequency is still rising by several percent a microsecond 1.3 us after EN.
Counts started at FS release would measure a frequency 20 to 30% low, and even the 5.3 us wait
covers fewer than two time constants of the slowest line, which is not enough for 0.1% unless
FS leaves that line much closer to its final value.
