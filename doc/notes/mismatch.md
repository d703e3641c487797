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
offset. The cells are flat, so every device of a cell has its own draw. A device line that already
carries delvtrand or m=, lacks nfin or l, or continues on the next line stops the bench, and so
does a netlist without a device line.

Each seed then runs:

- the vco deck's band sweep (bias, REG2, ring and outbuf, bands 0 to 31 at 0.15 V and at 0.45 V),
  copied with its supply-step and REG2 path part cut and the seeded netlist included. The least
  overlap is the deck's own figure, and the deck's own checks on stop time and measures apply.
- the lock point at 3.0 GHz. The band is chosen by the controller's search at 0.30 V, and TRIM by
  the controller's rule from the counts at 0.20 and 0.40 V. Kvco and the VCTRL of 3.0 GHz come from
  the same band. Every band is taken as straight between its two measured ends.
- the model bench's pump deck (UP and DN currents, each switch held on, DC) and its detector deck
  (net charge at 0 and -20 ps of phase error, which give the static offset), both at that TRIM and
  VCTRL on the seeded netlist.
- the spur from the static offset, by the model's offset_spur_dbc.

With every offset at zero, the cut deck gives the vco bench's own figures at tt 25 C: 1.1017 GHz,
4.1925 GHz and 58.39% least overlap (build/mine/zero, 328 CPU s). The parameter itself therefore
changes nothing, and the cut leaves the sweep as it was.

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

Bench mismatch at tt and 25 C, `signoff sim` of the configuration with the mismatch bench added,
commit 9e334df, folder build/mine/mismatch_tt. Every seed draws 450 offsets. UP and DN are at the
seed's TRIM and lock VCTRL, and the mismatch is 2 (UP - DN) / (UP + DN).

| seed | largest draw (mV) | least overlap (%) | f_low (GHz) | f_high (GHz) | band | VCTRL (V) | Kvco (GHz/V) | TRIM | UP (uA) | DN (uA) | mismatch (%) | static offset (ps) | spur (dBc) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 31.00 | 61.68 | 1.002 | 3.934 | 22 | 0.2877 | 1.706 | 22 | 47.79 | 41.22 | +14.76 | -17.30 | -62.27 | 353 |
| 2 | 27.36 | 67.64 | 0.950 | 3.712 | 24 | 0.3168 | 1.852 | 20 | 37.12 | 36.53 | +1.59 | -10.78 | -66.72 | 341 |
| 3 | 29.14 | 54.91 | 1.151 | 4.364 | 17 | 0.3246 | 1.573 | 24 | 54.39 | 56.26 | -3.37 | -6.61 | -68.63 | 353 |
| 4 | 31.51 | 65.00 | 0.966 | 3.773 | 24 | 0.2828 | 1.844 | 20 | 36.09 | 35.72 | +1.03 | -9.90 | -67.69 | 398 |
| 5 | 27.74 | 59.95 | 1.167 | 4.354 | 17 | 0.3076 | 1.571 | 24 | 45.73 | 45.28 | +1.01 | -6.91 | -70.15 | 311 |
| 6 | 31.34 | 57.65 | 1.101 | 3.964 | 20 | 0.3113 | 1.526 | 25 | 52.52 | 50.64 | +3.64 | -8.08 | -68.06 | 313 |
| 7 | 21.10 | 54.88 | 1.145 | 4.507 | 17 | 0.2802 | 1.553 | 24 | 60.60 | 60.76 | -0.26 | -5.66 | -69.41 | 297 |
| 8 | 32.34 | 59.02 | 1.084 | 4.083 | 20 | 0.2805 | 1.678 | 22 | 45.80 | 42.55 | +7.36 | -12.56 | -64.93 | 336 |

The figures are the worst seeds:

| row | figure | limit | result | seed |
|---|---|---|---|---|
| band_overlap_mismatch | mismatch.overlap_min_pct | at least 25% | 54.88% | 7 |
| reference_spur_mismatch | mismatch.spur_dbc | at most -35 dBc | -62.27 dBc | 1 |

f_low and f_high (band 0 at 0.15 V and band 31 at 0.45 V) are read from each seed's sweep log and
judge no row here. The least overlap always lies between bands 0 and 1, except at seed 2 (bands 3
and 4) and seed 6 (bands 1 and 2).

## Cost

A seed takes 297 to 398 CPU s, almost all of it in the band sweep, and the eight seeds took
2701 CPU s (45 CPU minutes, 45.5 minutes of wall time) beside other runs on the machine. That is
about 10 minutes over the 35 we planned. The sweep alone, with zero offsets, took 328 CPU s in the
same conditions. Fewer seeds or a shorter sweep would change what the rows judge, so we kept both.

## Observations

- The pump's UP and DN currents part by up to 14.8% (seed 1) and 7.4% (seed 8), against the 5%
  matching target of the pump note with nominal devices. The replica matches the DN sources to the
  replica's own UP source, so the offsets between the output sources and their replicas are not
  corrected. The static offset follows, from -5.7 to -17.3 ps, still well inside the lock window
  of 53.9 ps that the model bench gives at tt with nominal devices, and the worst spur stays 27 dB
  below the row.
- The oscillator's range moves by up to 14% from the zero-offset sweep (f_high 3.71 to 4.51 GHz,
  f_low 0.95 to 1.17 GHz), and both range rows would still hold at every seed. The band chosen for
  3.0 GHz moves from 17 to 24, and TRIM from 20 to 25 with it. Which devices set the shift has not
  been looked into.

## Design failures

- In the first whole sign-off run with the bench (clean clone of commit 770ffac) it stopped at the
  pump deck of seed 1 with "unknown subckt preset". Its pump and detector decks carry the loop
  bench's charge path, which now holds the preset cell off as in lock, and the bench's cells in the
  configuration did not list the preset. The preset was added to its cells. The figures above come
  from the bench's own run at commit 9e334df, before the preset and the ring's centre replica.
