# Model bench

## Design

The model bench (bench/model.py) is a command bench that signoff runs once per corner with every
block as a cell. It measures what the phase-domain model needs at that corner through the corner's
header and netlist, works only in its own run folder, and then gives the model's rows: bandwidth
and phase margin after trim, relock from N = 6 to 12, and the random and deterministic jitter
estimates. Nothing is carried from one corner or run to the next.

| quantity | deck | method |
|---|---|---|
| R, C1, C2 | two copies of the filter cell | AC admittance at 1, 10 and 100 MHz, one port driven and the other held; the shape must fit a series R and C1 with C2 beside them within 1% |
| Icp against TRIM | bias, REG1, pump and filter as the loop has them, VCTRL held at 0.30 V | operating points with UP, then DN, held on by an inverter on VDD_CP at TRIM 0, 1, 2, 4, 8, 12, 16, 21, 26 and 31; Icp is the mean of the two, straight between the measured codes |
| band table | bias, REG2, ring, outbuf and divider with the spine load, as the loop bench's band deck | a coarse sweep of bands 0, 8, 16, 24 and 31 at 0.30 V, then each chosen band from its own operating point with VCTRL stepped to 0.30, 0.20 and 0.40 V |
| static offset and LDW window | bias, REG1, pump, filter, both reference buffers and the PFD, VCTRL held at the lock voltage of N = 12 and its TRIM | one run with three comparisons (the first wakes the detector, then 0 and -20 ps of phase error) |
| noise sources and supply paths | their own decks (see the noise and supply note) | run at the band and TRIM of N = 12 |

Each segment of a band sweep waits one period after the step and then takes the frequency from
the least-squares slope of the rising edges of CKDIV over 3.05 periods of the expected frequency
(2.05 in the coarse sweep). With the 3 ps step the period wanders by about 0.2% from one edge to
the next, and the band's local slope over 0.1 V would carry several times that, so a single period
is not enough.

The first band choice comes from the controller's rule (the model's calibrate) on a provisional
table made of the coarse bands at 0.30 V. Every chosen band is then measured at all three
voltages, and the rule is run again on the measured table. A band that it now picks and that has no measurement yet is measured, and the rule
is run again, for at most four bands beyond the first choice. Past that the bench fails. The picks
move only where the counts of a band and its neighbour lie almost equally far from 64, and the
rule runs N = 6 to 12 one after another, so a new band for one N can shift the count phase of a
later N and flip its tie. In one run at tt, band 2 was measured for N = 6 and then N = 8 moved from
band 7 to band 8 and back. Our runs measured none to two bands beyond the first choice.

The static offset is the phase error at which the net charge of a comparison crosses zero,
interpolated between the two measured errors. The model takes its negative as static_offset_s.
The LDW window is estimated from the comparison at zero error as the delay from the pulse OR to
the sampler clock less the OR pulse width, since a wider pulse is still high when it is sampled.
At tt this gives 53.9 ps against 54.7 ps from the detector bench's halving, and at ff 37.9 ps
against 36.9 ps.

## Model figures

For each N the model's calibrate gives BAND and TRIM by the controller's rule on the measured
table. The loop after trim takes Icp of that TRIM at 0.30 V and Kvco as the band's local slope at
the VCTRL where it gives N x 250 MHz. Bandwidth is the closed-loop -3 dB point with C2 and the
half-period sampling delay, and the phase margin is taken at the crossover. The pump's current
falls by about 10% from 0.15 to 0.45 V (see the pump note), which the bandwidth here leaves out.

Relock runs the controller's sequence in the cycle-step mode from lock at N = 6 to LOCK at N = 12,
band search included, with the measured static offset and LDW window. The preset is modelled as a
resistance to its level with C1 following through R. A short deck of bias, REG1, the preset and the
filter steps the preset from 0.30 to 0.20 V and then to 0.40 V, and once VZ is within 5 mV of its
end value VCTRL stands off its own by the divider of the output resistance against the measured R.
The larger of the two steps is passed to calibration and to the relock (preset_kohm).

Random jitter is integrated from 10 kHz to 125 MHz at N = 12 (3.0 GHz). It is an estimate from
simulated sensitivities and device noise, not a jitter measurement, and the log says so.
Deterministic jitter is the worst peak-to-peak over 100 kHz to 200 MHz for 10 mV pp on VDD at
N = 12, where the supply paths are characterised. The log names the worst N for each row, the
worst frequency, each source's share and a line for every N.

## Results

The model's rows of the present design come from the model bench of the whole sign-off runs, each
a `.ci/run` on a clean clone. Deterministic jitter at ss, 10 mV pp on VDD at N = 12:

| run | dj_pp_ps at ss |
|---|---|
| sign-off run, clean clone of commit 7f15578 | 2.685 |
| sign-off run, clean clone of commit 770ffac | 3.14 |
| sign-off run, clean clone of commit eef48b7, the last | 3.14 |

Every run meets the specification's 12 ps and its 8 ps stretch. The ring gained its centre
replica between the first two runs, and we have not split the rise from 2.685 to 3.14 ps by
source. The split for the reworked ring before its centre replica (2.70 ps pp at ss, with REG2
into the ring as the largest term) is in the ring note's noise and supply rework.

### First cut (superseded)

The two tables below come from runs made while the bench was written, on the first cut of the
ring, before commit 39cbfc4 moved the band drivers to VDD_VCO and widened the ring's bias network.
The preset was still modelled as 1 kohm. The bench and this note were committed in 7f15578. The
sign-off runs above supersede both tables.

Bench model ran at tt through `signoff sim` (3 min 37 s of wall time), and at ss and ff directly
with the signoff variables set by hand (header and netlist made as signoff makes them). The CPU
figure is the bench's own count, simulators and the model included, and about a third of it is
the noise and supply characterisation. The rows for random and deterministic jitter hold only at
tt and ss respectively, and both are printed at every corner.

| corner | bw_min_mhz | bw_max_mhz | pm_min_deg | relock_us | rj_ps | dj_pp_ps | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | 9.296 (N 9) | 9.685 (N 12) | 62.11 (N 12) | 2.096 | 6.306 | 10.235 at 3.26 MHz | 216 |
| ss | 9.864 (N 12) | 10.718 (N 10) | 59.76 (N 10) | 1.992 | 5.946 | 23.792 at 3.36 MHz | 180 |
| ff | 9.021 (N 9) | 9.465 (N 11) | 60.21 (N 9) | 2.116 | 7.005 | 4.886 at 3.70 MHz | 251 |

| corner | R (kohm) | C1 (pF) | C2 (pF) | Icp unit (uA) | law departure | static offset (ps) | LDW window (ps) |
|---|---|---|---|---|---|---|---|
| tt | 6.000 | 22.00 | 1.000 | 2.061 | 10.6% | -7.79 | 53.9 |
| ss | 7.200 | 26.40 | 1.200 | 1.840 | 18.6% | -12.30 | 73.0 |
| ff | 4.800 | 17.60 | 0.800 | 2.460 | 8.9% | -6.39 | 38.0 |

The same bench run again at one corner gives figures that differ in the third digit, because each
run chooses its band windows from its own coarse sweep and a tie in the rule can fall either way.
In the ff run the coarse sweep and one band deck were run again at 2 ps after a time-step failure,
and one band was measured beyond the first choice. An earlier ff run, with longer windows than
now, two decks run again and two bands beyond the first choice, took 289 s, close to the 5 minutes
a corner that the bench is allowed.

In these runs bandwidth, phase margin and relock met their rows at every corner. Random jitter
missed its 5 ps at tt, and the IREF_VCO line (4.6 ps) and the ring's bias sources (4.0 ps) carried
most of it. Deterministic jitter at ss missed its 12 ps, and the path from VDD through the band
lines into the ring (25.6 ps at the worst frequency, partly cancelled by the others) carried most
of it. The noise rework (ring note) took the band-line path out and lowered both bias terms.

The pump's current departs from TRIM x unit by up to 10.6% at tt and 18.6% at ss. Low codes lie
above the line and TRIM 31 below it, because the output copy compresses at high current. The
model takes each code's own current, so the departure shows as spread in loop gain.

## Circuit fault

tests/faults/filter_ripple_cap_10p.patch types the filter's ripple capacitor as 10p instead of 1p.
Its pole moves from near 27 MHz to about 3.9 MHz. On a patched copy at tt the bench gave
pm_min_deg 26.53 and bw_min_mhz 5.622, against 62.11 and 9.296 for the clean design, so the phase
margin and least bandwidth rows both fail. The fault was run at tt only.

## Design failures

- With a 4 ps step, every sweep of several segments stopped with "timestep too small", each time
  naming the bias cell's EN inverter or a band line, at points that moved with the step and did
  not follow the steps of the sources. Neither raising gmin, nor gear, nor xmu, trtol, itl4, abstol
  or vntol helped. With 3 ps, 24 of 25 band decks ran, and every band deck that we ran at 2 ps
  went through. The bench runs 3 ps
  and, where ngspice gives up, runs the deck again with a 1 Tohm shunt on every node and 2 ps, then
  1.5 ps. The shunt moves a band's frequency by about 1e-5 (a 10 Gohm shunt moved it by 0.5%).
- At ff and -40 C the detector deck once stopped at its initial time point, again naming the EN
  inverter, with raised gmin and with 1.5 ps. The 1 Tohm shunt ran it, and moved the static offset
  by 0.1 ps against a 1 Gohm shunt.
- A sweep that stepped the band between segments (bands 0 to 31 at 0.30 V) read up to 0.6% above
  each band's run from its own operating point, because REG2 had not settled to the new load and
  VDD_VCO and the ring's filtered bias drifted within the run. Only the coarse sweep, which guides
  the first choice, keeps that form, and each chosen band has its own operating point. A VCTRL step
  moved the filtered bias by only 5 uV, so the three voltages share one run.
- The first band decks took each frequency from one or two periods. Between two runs of the same
  band the 0.30 V point moved by 0.15%, which moved the local slope of N = 12 by 4.5%. The
  least-squares slope over three periods or more should hold the point to about 0.05% and the local
  slope to about 1.5%, judged from the spread of the edges (an estimate, not a repeated run).
