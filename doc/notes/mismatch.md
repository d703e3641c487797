# Mismatch

## Bench

Bench mismatch gives every transistor of the cells its own threshold offset and measures the band
overlap and the reference spur for each of eight fixed seeds at tt and 25 C. Each row takes the
worst seed.

For every seed the bench writes a copy of the cells' netlist in which each device line carries the
BSIM-CMG instance parameter delvtrand. The offsets come from numpy's PCG64 generator seeded 1 to 8,
one draw a device in the order of the netlist, with a one-sigma value of

    sigma = sigma_vt / sqrt(nfin x nf x l / 20 nm)

where sigma_vt is the corner's 10 mV for a minimum device. The bench's own drivers and loads get no
offset. The cells are flat but for outbuf, which holds outbuf_front. That cell's four devices stand
once in the netlist, ahead of the rest of outbuf, so every device still has its own draw and every
instance of outbuf_front shares it. A device line that already
carries delvtrand or m=, lacks nfin or l, or continues on the next line stops the bench, and so
does a netlist without a device line.

## Band runs

The oscillator is measured on the vco bench's own circuit (bias, REG2, the ring and outbuf's input
stage and level shifter, the cell outbuf_front, with the bench's drivers and loads), read from its
deck up to the control section. Each run holds VCTRL at
one end of the window and steps the band lines through a list of bands. Every seed makes three
runs:

| run | VCTRL | bands, in order | step ceiling |
|---|---|---|---|
| start | 0.15 V | 0 | 1 ps |
| high | 0.45 V | 0 to 3, then the estimated lock band and the two below it | from the start run |
| low | 0.15 V | 5 down to 1, then the bands around 3.0 GHz by the high run | from the start run |

The start run is the vco bench's band-0 run. Its band-0 frequency sets the ceiling of the other
two by the vco bench's rule (1/400 of the period in 0.05 ps notches), held here to at most 1.5 ps,
the ceiling with which the settling times and windows below were sized, and it sizes their windows
with the vco bench's estimate,
((10 + band) / 10)^0.85 times band 0, and 1.13 times that at 0.45 V. The band-0 figure at 0.15 V is
also taken from this run.

Every run takes its operating point at band 0, as the vco bench does. The ring's noise filter
(125 kohm and 16 pF) and the centre share's filter hold their operating-point voltages through a
run of a few nanoseconds, so the operating point sets every band of the run. A low run of seed 1
that took its operating point at its first band (20) read every band 0.21 to 0.35% low against the
same bands from band 0 (tt, 25 C, band runs of commit cbd2046 with the band lines held at band 20
from the start).

Each band is given one period of the ring. The ring starts from its initial condition and settles
for 0.9 ns, and so does a band that follows a jump over several codes. After a step of one code the
band line's 50 ps edge is followed by 0.25 ns of settling. The period is then read at the stage
node (R1 to R5) that first crosses half of VDD_VCO's starting value, from that crossing to the next
one the same way. The five stages cross ten times a period, so a window of 1.2 periods of the
estimate is enough. In the runs below no band used more than 91% of its window, and a band that
finds no whole period in its window stops the bench.

The first period after a step of one code is not quite settled. Two runs of seed 1 with ten-period
windows (bands 1 to 4 at 0.15 V, stepped up and then down, tt, 25 C, band runs of commit cbd2046)
read it 0.013 to 0.016% low after a step up and 0.016 to 0.018% high after a step down, and from
the third period on the periods agreed within 0.001%. The high run therefore steps up and the low
run down, so that the error lowers the overlap rather than raising it. The low run starts at band
5, which is reached by a jump from band 0 and serves no pair, so that band 4 also follows a step
down.

The overlap of bands k and k + 1 is (f_high(k) - f_low(k + 1)) / (f_high(k) - f_low(k)), with
f_low at 0.15 V and f_high at 0.45 V. The bench takes the least of bands 0-1 to 3-4, for the
reason given in the next section.

The lock band is the controller's search at 0.30 V on each band's straight line between its two
ends, that is the highest band at or below 3.0 GHz, then the nearer of it and the next. On bands
that rise with the code this is what the binary search returns, so the bench measures only the
bands around 3.0 GHz and checks that every measured band rises with the code at both ends. The
estimate has put the lock band from one band low to two bands high, so the high run takes the
estimated band and the two below it. The low run's bands come from the measured f_high with band
0's ratio of f_high to f_low. Where the lock band or the next one still lacks an end, a high and a
low run of that band alone follow, at most twice. Seed 6 needed one such pair (band 20).

TRIM comes from the controller's rule on the counts at 0.20 and 0.40 V of the lock band's line, and
Kvco and the VCTRL of 3.0 GHz from the same line. The model bench's pump deck (UP and DN currents,
each switch held on, DC) and detector deck (net charge at 0 and -20 ps of phase error, which give the
static offset) then run at that TRIM and VCTRL on the seeded netlist, and the spur comes from the
static offset by the model's offset_spur_dbc.

## Which bands decide the overlap

The band current is 10 + code units of the band DAC, so one code step is the largest share of a
band at the bottom of the range. The overlap therefore rises from 50 to 65% at bands 0-1 to 86 to
90% at bands 30-31. The offsets change a step by the mismatch of the DAC legs that switch, and the
steps that switch the most legs are the carries (1-2, 3-4, 7-8 and 15-16), so those vary most from
seed to seed. The overlap is one less the step over the lower band's span, so a pair above 3-4 is
the least only where mismatch raises its step, as a share of the span, above that of every pair
from 0-1 to 3-4.

We checked this on the whole sweep of every band, made by the bench as it stood at commit 737ed59
(the vco deck's sweep of bands 0 to 31 at both ends) on the same cells and seeds as the results
below, at tt and 25 C. At every seed the least overlap lies at 0-1 or 1-2, and the least pair above
3-4 sits 8.6 to 13.3 points higher:

| seed | least pair | its overlap (%) | least pair above 3-4 | its overlap (%) | margin (points) |
|---|---|---|---|---|---|
| 1 | 0-1 | 59.88 | 7-8 | 69.00 | 9.12 |
| 2 | 0-1 | 65.26 | 4-5 | 73.90 | 8.64 |
| 3 | 0-1 | 55.38 | 4-5 | 67.35 | 11.97 |
| 4 | 0-1 | 62.03 | 4-5 | 72.49 | 10.46 |
| 5 | 1-2 | 54.09 | 5-6 | 65.60 | 11.51 |
| 6 | 0-1 | 54.92 | 7-8 | 66.37 | 11.45 |
| 7 | 0-1 | 49.89 | 4-5 | 63.16 | 13.27 |
| 8 | 0-1 | 58.53 | 4-5 | 69.85 | 11.32 |

The least overlaps of the earlier bench's run at commit 9e334df, on the cells before the preset and
the ring's centre replica, also lay at 0-1, 1-2 or 3-4.

## Spur from a static offset

In lock the loop sits at the static offset t_s, where detector and pump put no net charge on VCTRL
over a period. One source runs alone for |t_s| before the other joins it, UP for t_s > 0 and DN for
t_s < 0, and the overlap that follows returns that charge. The current mismatch enters through
t_s, since the detector deck runs the seed's own pump. We take

    Q = I_UP t_s   (t_s > 0)
    Q = I_DN |t_s| (t_s < 0)

as one narrow pulse a period. Its first harmonic is 2 Q f_ref, so the ripple on VCTRL is
v1 = 2 Q f_ref |Z(j 2 pi f_ref)|, with Z the filter's R + 1/(s C1) in parallel with 1/(s C2). The
ring's frequency then swings by Kvco v1, a phase modulation of index beta = Kvco v1 / f_ref, whose
first sidebands stand at 20 log10(beta / 2) dBc.

The real return is a second pulse a few tens of picoseconds later. Such a pair has a first harmonic
of 4 Q f_ref sin(pi f_ref tau), which stays below 2 Q f_ref while tau is under a sixth of a period,
so the figure is an upper bound. With the model bench's nominal figures at tt 25 C (static offset
-7.92 ps, 45.50 uA at TRIM 22, Kvco 1.713 GHz/V) it gives -68.2 dBc, where the transistor loop at
tt measures -77.9 dBc.

## Results

Bench mismatch at tt and 25 C, `signoff sim signoff/dalrail.toml mismatch --corner tt`, commit
6c8287c, folder build/m3. Every seed draws 496 offsets. UP and DN are at the seed's TRIM and lock
VCTRL, and the mismatch is 2 (UP - DN) / (UP + DN). The bench is deterministic. Two runs of the
bench before the low run started at band 5 (commits cbd2046 and cddf5f0, whose code differs only in
comments) printed the same figures to the last digit.

| seed | largest draw (mV) | least overlap (%) | pair | f_low (GHz) | band | VCTRL (V) | Kvco (GHz/V) | TRIM | UP (uA) | DN (uA) | mismatch (%) | static offset (ps) | spur (dBc) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 22.81 | 59.77 | 0-1 | 1.0414 | 21 | 0.2968 | 1.595 | 24 | 52.648 | 45.802 | +13.91 | -16.44 | -62.38 | 82 |
| 2 | 30.56 | 65.12 | 0-1 | 0.9860 | 24 | 0.2982 | 1.819 | 21 | 38.910 | 38.329 | +1.50 | -10.72 | -66.50 | 67 |
| 3 | 30.58 | 55.30 | 0-1 | 1.0958 | 18 | 0.3106 | 1.584 | 24 | 54.566 | 56.440 | -3.38 | -6.66 | -68.48 | 60 |
| 4 | 31.51 | 61.89 | 0-1 | 0.9561 | 24 | 0.2863 | 1.805 | 21 | 37.749 | 37.368 | +1.01 | -9.70 | -67.66 | 80 |
| 5 | 27.74 | 54.03 | 1-2 | 1.2095 | 17 | 0.2777 | 1.486 | 25 | 48.428 | 47.969 | +0.95 | -6.82 | -70.24 | 70 |
| 6 | 31.34 | 54.79 | 0-1 | 1.1161 | 20 | 0.2887 | 1.470 | 26 | 55.604 | 53.686 | +3.51 | -8.09 | -67.88 | 74 |
| 7 | 28.20 | 49.83 | 0-1 | 1.1599 | 16 | 0.3122 | 1.475 | 25 | 62.827 | 63.005 | -0.28 | -5.49 | -69.81 | 60 |
| 8 | 32.34 | 58.40 | 0-1 | 1.0010 | 22 | 0.2913 | 1.703 | 22 | 45.681 | 42.443 | +7.35 | -12.51 | -64.85 | 64 |

The figures are the worst seeds:

| row | figure | limit | result | seed |
|---|---|---|---|---|
| band_overlap_mismatch | mismatch.overlap_min_pct | at least 25% | 49.831% | 7 |
| reference_spur_mismatch | mismatch.spur_dbc | at most -35 dBc | -62.38 dBc | 1 |

f_low is band 0 at 0.15 V and judges no row here.

### Against the whole sweep

The whole-sweep bench of commit 737ed59, run on the same cells and seeds at tt and 25 C (folder
build/old737/build/m), gives nearly the same figures:

| seed | least overlap, sweep (%) | least overlap, band runs (%) | band, sweep and runs | TRIM, sweep | TRIM, runs | spur, sweep (dBc) | spur, runs (dBc) |
|---|---|---|---|---|---|---|---|
| 1 | 59.88 | 59.77 | 21 | 23 | 24 | -62.68 | -62.38 |
| 2 | 65.26 | 65.12 | 24 | 21 | 21 | -66.50 | -66.50 |
| 3 | 55.38 | 55.30 | 18 | 24 | 24 | -68.48 | -68.48 |
| 4 | 62.03 | 61.89 | 24 | 21 | 21 | -67.66 | -67.66 |
| 5 | 54.09 | 54.03 | 17 | 25 | 25 | -70.24 | -70.24 |
| 6 | 54.92 | 54.79 | 20 | 26 | 26 | -67.89 | -67.88 |
| 7 | 49.89 | 49.83 | 16 | 25 | 25 | -69.82 | -69.81 |
| 8 | 58.53 | 58.40 | 22 | 22 | 22 | -64.85 | -64.85 |

- Every band that both benches measure agrees within 0.05%. The sweep steps up at 0.15 V and down
  at 0.45 V, the reverse of the band runs, so its settling error raises the overlap where theirs
  lowers it. The band runs' least overlap is 0.06 to 0.14 points below the sweep's at every seed,
  and over the pairs 0-1 to 3-4 of every seed the two differ by -0.14 to +0.03 points.
- The least pair is the same at every seed, and so are the lock band and, but for seed 1, TRIM.
  The lock VCTRL moves by at most 0.6 mV. The sweep bench's detector run of seed 7 stopped with a time
  step too small and was repeated by the model bench's fallback (a 1e12 ohm shunt on every node and
  a 2 ps step). The band runs' detector run of the same seed needed no fallback.
- Seed 1's TRIM moves from 23 to 24 because its counts sit on the rule's rounding boundary. TRIM
  is 30720 over the difference of the counts at 0.20 and 0.40 V, rounded, and 1307.2 counts give
  exactly 23.5. The sweep's line gives 11656 and 12964 counts (a difference of 1308), the band
  runs' line 11656 and 12962 (1306), from band ends that differ by 0.002 and 0.010%. With TRIM 24
  the pump runs 6% harder, the static offset moves from -16.94 to -16.44 ps and the spur from
  -62.68 to -62.38 dBc.

### Against the earlier table

The table that this bench replaced was made at commit 9e334df, before the preset and the ring's
centre replica were added. Its worst figures were 54.88% (seed 7) and -62.27 dBc (seed 1). Since
then the least overlap has moved by up to 5.9 points at a seed (seed 5, 59.95 to 54.03%), with
seeds 1, 2, 4, 5, 6 and 7 lower by 1.9 to 5.9 points, seed 8 by 0.6 and seed 3 higher by 0.4. The
whole sweep on the present cells shows the same moves, so they come from the cells and not from
the band runs. There are two causes:

- The nominal ring's least overlap fell from 58.4% (the zero-offset sweep of the earlier table) to
  57.1% at tt and 25 C with the centre replica (vco bench at commit af9e277, in the Ring oscillator
  note under Temperature slope and the centre replica).
- The centre replica and centre share add seven devices ahead of the band DAC in the ring's
  netlist, and the draws follow the order of the netlist. Every device of the DAC, the delay
  stages, the divider and outbuf therefore now has a different draw at the same seed. The preset's
  39 devices come last, so the bias, REG1, REG2, refbuf, PFD, LDW shifter and pump keep theirs.

The spurs moved by at most 0.4 dB, since the PFD and the pump keep their draws.

### Front end from the outbuf cell

Up to commit 680e772 the vco deck carried its own copy of outbuf's input stage and level shifter,
and as a part of the deck the copy got no offset. Since commit 6528deb the deck instantiates the
cell outbuf_front, so those four devices take outbuf's draws (ring note, section "Front end from
the outbuf cell"). The draws of every other device are unchanged, because the netlist holds the
same 496 devices in the same order. Run side by side at tt and 25 C (`signoff sim
signoff/dalrail.toml mismatch --corner tt`, one thread, load average 5.2 to 7.4 on 8 cores), the
two commits gave:

| figure | 680e772, copy without offsets | 6528deb, outbuf_front with outbuf's draws |
|---|---|---|
| least overlap, worst seed (seed 7) | 49.831% | 49.834% |
| spur, worst seed (seed 1) | -62.38 dBc | -62.38 dBc |
| CPU, user and system | 327.2 s | 322.1 s |

The lock band, TRIM and least pair are the same at every seed. At a single seed the least overlap
moved by at most 0.01 point (seed 8), the lock VCTRL by 0.1 mV, f_low by 0.01% and the pump
currents by 0.001 uA.

Both commits stop at ss (125 C) at seed 1 with "the lock point needs band 6 at both ends". The
bench guesses the lock bands from band 0 by the law ((10 + band) / 10)^0.85, which at ss lands on
bands 26 to 28 for seed 1. These already run at 3.09 GHz and above at 0.30 V there, so the lock
band lies below every guessed band, and the search for a missing neighbour climbs from band 3
instead. The rows of this bench are judged at tt alone, where the guess lands within the two bands
that the search allows, so no row is affected. The guess has not been mended.

## Cost

The vco deck's third cut (ring note) drives the logic pins through resistors, keeps only the input
stage and level shifter of outbuf, and no longer has CKDIV, so the ceiling now comes from band 0's
period as above. Its band sources drive the lines directly rather than through an inverter, so the
bench now writes a set bit as a high source. On that deck the bench printed the same figures as
below to every digit (49.831% least overlap at seed 7, -62.38 dBc at seed 1, all 496 draws a seed)
in 400 CPU s, 42 to 55 s a seed (commit after fea1411, folder build/check/mismatch, load average
about 4). The figures of the runs below are from the deck before that cut.

The eight seeds took 560.5 CPU s (user and system, 60 to 82 s a seed) and 9 minutes 19 seconds of
wall time, one ngspice run at a time, on 8 cores with a one-minute load average of 3.9 at the start
and 3.6 at the end. The two runs before the low run started at band 5 took 586.6 and 541.6 CPU s
(load average 5.5 to 9.0). The whole-sweep bench of commit 737ed59 ran beside them and took
2936.9 CPU s (324 to 391 s a seed, 49 minutes, load average 6.8 and 6.1), so the band runs cut
the bench's cost by a factor of about 5. A seed's band runs simulate 18 to 21 ns of the vco
circuit, against about 135 ns for the whole sweep and its band-0 run. The pump and detector decks
are unchanged.

## Observations

- The pump's UP and DN currents part by up to 13.9% (seed 1) and 7.4% (seed 8), against the 5%
  matching target of the pump note with nominal devices. The replica matches the DN sources to the
  replica's own UP source, so the offsets between the output sources and their replicas are not
  corrected. The static offset follows, from -5.5 to -16.4 ps, still well inside the lock window
  of 53.9 ps that the model bench gives at tt with nominal devices, and the worst spur stays 27 dB
  below the row.
- The oscillator's range moves with the seed. The whole sweep on the present cells gives f_low
  from 0.956 to 1.210 GHz and f_high (band 31 at 0.45 V) from 3.72 to 4.55 GHz, so both range rows
  would still hold at every seed. The band chosen for 3.0 GHz moves from 16 to 24, and TRIM from
  21 to 26 with it. Which devices set the shift has not been looked into. The band runs do not
  measure f_high.

## Design failures

- In the first whole sign-off run with the bench (clean clone of commit 770ffac) it stopped at the
  pump deck of seed 1 with "unknown subckt preset". Its pump and detector decks carry the loop
  bench's charge path, which now holds the preset cell off as in lock, and the bench's cells in the
  configuration did not list the preset. The preset was added to its cells.
- The band runs first took their operating point at the first band of each run. The ring's noise
  filter and the centre share's filter then held the bias of that band through the run, and a low
  run of seed 1 that started at band 20 read every band 0.21 to 0.35% low. Every run now takes its
  operating point at band 0, as the vco bench does, and steps to its first band within one edge.
- The low run first started at band 4, which it reached by a jump up from band 0, so band 4 read
  low where bands 1 to 3 read high. The overlap of bands 3-4 came out 0.10 to 0.17 points above the
  whole sweep's at every seed, the wrong way. The low run now starts at band 5 and steps down, and
  the same pair lies within 0.03 points of the sweep.
