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
| noise sources and supply paths | their own decks (see the noise and supply note) | run at the band and TRIM of N = 12, the detector's path on VDD_CP with the pump's UP and DN currents at that TRIM from the operating points above |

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
worst frequency, each source's share and a line for every N. It also gives the detector's lock
pulses, their widths per volt of VDD_CP, the static offset per volt that the model takes from them,
the net lock charge per volt, which the model leaves out (see the noise and supply note), REG1's
transfer from VDD to VDD_CP at 1, 6.75 and 10 MHz, and the detector path's share in fs at the
worst frequency and at its own worst.

## Run cost

The noise characterisation runs the ring windows, the lock pulse at REG1's operating output and
both edge path runs, and the edge path runs carry the supply paths' VDD step after the noise
window. The supply characterisation takes all of them over at the same band and TRIM, so it adds
only its AC runs and the detector's two lock pulses. At ff every sweep starts with the 1 Tohm
shunt and a 2 ps step (see the design failures).

We ran the bench through `signoff sim` at each corner's own temperature, each run beside the same
bench at main's commit 154d134 on the shared 8-core machine, so that both saw the same load. The
CPU time is the user and system time of `signoff sim`, and the load is the mean one-minute load
average over the pair.

| corner | load | 154d134 (s) | this bench (s) | commit of this bench |
|---|---|---|---|---|
| tt | 5.6 | 275.1 | 242.1 | 79c6fac |
| ss | 8.3 | 263.9 | 242.5 | 663295d |
| ff | 7.1 | 388.4 | 292.7 | 79c6fac |

The bench's own count by part, in the same runs (154d134, then this bench):

| part | tt (s) | ss (s) | ff (s) |
|---|---|---|---|
| coarse sweep and band decks | 162.7, 151.7 | 153.0, 147.3 | 275.9, 182.2 |
| noise characterisation | 51.0, 51.2 | 50.6, 54.5 | 55.0, 59.7 |
| supply characterisation | 33.5, 9.2 | 25.7, 8.1 | 28.8, 12.4 |

At ff the run of 154d134 ran the coarse sweep and five of the seven band decks twice, the first
time until they stopped (see the design failures), and that is most of the saving there. The
supply characterisation fell from 26 to 34 s to 8 to 12 s. It takes over the ring windows and the
lock pulse, which more than pays for the detector's two lock pulses, and both edge path runs,
which made the noise characterisation up to 5 s longer. No lock pulse had to be run again at
1.1 ps. One band deck at tt (band 13) still stops at 3 ps and is run again with the shunt.

The detector's path itself costs little. At commit e283834, which has it but none of these cuts,
the bench took 303.6 s at tt beside 308.8 s for 154d134 (load 6.5), and 404.8 s at ff beside
397.6 s (load 4.9).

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

### Edges at half their own rail

The supply characterisation now reads every edge of its path runs at half of the node's own rail
at that instant (design failures). We ran the bench through `signoff sim` at each corner on an
exported copy of commit 30ec60e, before the fix, and on commit ec29aa7, which holds it, two runs
side by side. Every figure but the deterministic jitter came out the same to the digits printed:
filter, Icp unit, preset, bandwidth, phase margin, static offset, LDW window, relock, random
jitter and the cold-start figures.

| figure | tt, 30ec60e | tt, ec29aa7 | ss, 30ec60e | ss, ec29aa7 | ff, 30ec60e | ff, ec29aa7 |
|---|---|---|---|---|---|---|
| dj_pp_ps | 1.839 | 2.181 | 3.141 | 3.624 | 1.453 | 1.646 |
| worst frequency (MHz) | 4.333 | 3.583 | 6.750 | 4.067 | 4.067 | 3.940 |
| reference delay (ps/V) | | +29.6 | | +28.9 | | +32.6 |
| shared delay (ps/V) | | -7.8 | | -11.3 | | -4.7 |
| divider delay (ps/V) | | -56.3 | | -82.2 | | -28.4 |
| output buffer delay (ps/V) | | -48.9 | | -87.0 | | -29.5 |
| CPU (s), /usr/bin/time | 236 | 246 | 238 | 243 | 279 | 291 |

The runs of ec29aa7 are in build/model_tt, build/model_ss and build/model_ff. The delays per volt
of VDD are printed only by the fixed bench. The sweep's run on dfd902c read the old way at ss
gives -19.8, -81.6 and -147.9 ps/V for the shared stages, the divider and the output buffer. The
worst deterministic jitter rises by 19% at tt, 15% at ss and 13% at ff, and stays well inside the
specification's 12 ps and its 8 ps stretch. REG2 into the ring is still the largest term at every
corner's worst frequency (3.29 ps of the 3.62 ps at ss).

### With the detector's path

The runs of the cost table above give the model's figures of main's bench (154d134) and of this
one, at each corner's own temperature. The filter, Icp unit, preset and cold-start figures were the
same at both commits to the digits printed.

| figure | tt, 154d134 | tt, 79c6fac | ss, 154d134 | ss, 663295d | ff, 154d134 | ff, 79c6fac |
|---|---|---|---|---|---|---|
| bw_min_mhz | 9.464 | 9.464 | 10.315 | 10.315 | 9.068 | 8.972 |
| bw_max_mhz | 9.898 | 9.898 | 10.764 | 10.764 | 9.352 | 9.352 |
| pm_min_deg | 62.01 | 62.01 | 59.71 | 59.71 | 60.23 | 60.18 |
| static_offset_ps | -7.716 | -7.716 | -12.405 | -12.405 | -6.284 | -6.284 |
| ldw_window_ps | 53.91 | 53.91 | 73.06 | 73.06 | 37.96 | 37.96 |
| relock_us | 2.160 | 2.160 | 2.204 | 2.204 | 2.172 | 2.172 |
| rj_ps | 3.624 | 3.624 | 3.752 | 3.752 | 3.565 | 3.565 |
| dj_pp_ps | 1.839 | 1.839 | 3.142 | 3.141 | 1.452 | 1.453 |
| worst frequency (MHz) | 4.333 | 4.333 | 6.750 | 6.750 | 4.067 | 4.067 |

The detector's path moves dj_pp_ps by 0.001 ps at ss and ff, and its share at each corner is in
the noise and supply note. A second run at 79c6fac (ss beside ff, load 5.5) gave every figure of
the runs above again and took 261.0 s at ss and 286.6 s at ff, so the same bench moves by up to
8% in CPU time from one run to the next.

At ff the bandwidth and phase margin moved because bands 11 and 13, which main's run measured at
3 ps, now run with the shunt at 2 ps like the other bands there. Their frequencies moved by at most
0.05%, and the local slope of band 13 at N = 11 by 1.5%, about the slope's own resolution. That
took N = 11 from TRIM 23 to TRIM 22 and its bandwidth from 9.23 to 8.97 MHz, far inside the
specification's 6 to 14 MHz. The coarse sweep and the other five band decks ran the same deck as
the rescue in main's run and gave the same frequencies.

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
Its pole moves from near 27 MHz to about 3.9 MHz. The bench ran once on a patched copy of commit
79c6fac, at tt through `signoff sim` (240 CPU s). It measured C2 as 10 pF and gave pm_min_deg
26.36 and bw_min_mhz 5.677, against 62.01 and 9.464 for the clean design, so the phase margin row
fails, and with it the least bandwidth and random jitter rows (6.692 ps).

At ss and ff the fault was not run on the bench. The model, given the loops that the clean runs at
79c6fac printed for every N (Kvco, Icp and the measured filter) with C2 ten times as large, gives
the least phase margin below. The same calculation gives 26.36 deg at tt, as the patched run did.

| corner | pm_min_deg, clean run | pm_min_deg with C2 x 10 (model estimate) | bw_min_mhz with C2 x 10 |
|---|---|---|---|
| tt | 62.01 | 26.36 | 5.68 |
| ss | 59.71 | 23.12 | 5.08 |
| ff | 60.18 | 28.54 | 6.47 |

The estimate keeps the clean run's bands and TRIM codes, which the patched run at tt also chose.

## Design failures

- The supply characterisation read each node of its edge path runs where it crossed the mid level
  of its whole wave. After the 3% step of VDD that level is half of the stepped swing, so every
  edge on VDD before the step was read above half its supply. CLKOUT rises slowly into the spine
  stage (87 ps, 10 to 90%), so its edge before the step was read 1.1 ps late and the output
  buffer's delay came out at -148 ps/V at ss against -87 ps/V at half the moving VDD. The
  transistor loop with a supply tone showed the miss (supply rejection note). The path runs now
  write their supplies, and every traced node is read where it crosses half of its own rail at
  that instant, the rail being the supply that its driving transistors reach (VDD_VCO for the
  output buffer's input stage, VDD for the rest). The sources of the bench keep their mid level,
  since their swing does not move. FB and the reference buffer's output drive the detector on
  VDD_CP but are read at half VDD like the other nodes on VDD. The two inputs of the detector are
  so read alike, and only their different slopes keep a share of the level in their difference.
- With the two-stage preset, the preset deck's operating point failed at ff and -40 C, and its
  rescue with the shunt and a 2 ps step ran for 27 minutes, so the bench passed its 30 minutes
  (`make wireloads`, commit 1faebec). The deck now takes the loop bench's first guess for the
  preset's output stage and runs in 2 CPU s (commit 20a2fba, model at ff 216 CPU s); the
  tt figures are unchanged to every digit.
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
- At ff and -40 C the coarse sweep failed at its initial time point without the shunt, at 3 ps and
  at 2 ps alike, naming the bias cell's EN inverter. A 3 ps step also stopped five of the seven
  band decks, three of them after 95% of the run, and the shunt alone at 3 ps did not cure them.
  Each failed run cost up to a whole run before its rescue. Every sweep at ff now starts with the
  shunt and 2 ps, the deck that the first rescue ran, and the sweeps there took 182 s, not 276 s.
- A sweep that stepped the band between segments (bands 0 to 31 at 0.30 V) read up to 0.6% above
  each band's run from its own operating point, because REG2 had not settled to the new load and
  VDD_VCO and the ring's filtered bias drifted within the run. Only the coarse sweep, which guides
  the first choice, keeps that form, and each chosen band has its own operating point. A VCTRL step
  moved the filtered bias by only 5 uV, so the three voltages share one run.
- The first band decks took each frequency from one or two periods. Between two runs of the same
  band the 0.30 V point moved by 0.15%, which moved the local slope of N = 12 by 4.5%. The
  least-squares slope over three periods or more should hold the point to about 0.05% and the local
  slope to about 1.5%, judged from the spread of the edges (an estimate, not a repeated run).
