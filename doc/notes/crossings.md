# Crossings

We ran each block's shortest bench once, outside CI, at the four crossings that the specification's
ranges allow:

| condition | process | VDD (V) | temp (C) | res_scale, cap_scale |
|---|---|---|---|---|
| slow and cold (slow_cold) | ss | 0.665 | -40 | 1.2 |
| fast and hot at low supply (fast_hot_low) | ff | 0.665 | 125 | 0.8 |
| ss against passives low (ss_rc08) | ss | 0.665 | 125 | 0.8 |
| ff against passives high (ff_rc12) | ff | 0.735 | -40 | 1.2 |

Each run is `signoff sim` with the corner and `--at` for the changed values, except where signoff
cannot take the passive conditions (below). The vco bench keeps its own temperature sweep (-40, 25
and 125 C) in the two passive conditions. The loop and preset benches were not run at the crossings,
and the model and coldstart benches at slow_cold alone (coldstart note).

There are three sets of runs. The first was made on 2026-12-22 from 09:43 to 10:37 UTC, on commit
c5bc29a with no uncommitted change in spice/, in folders build/crossings/BENCH_CONDITION. Its CPU
was kept for the vco and gate benches only. The reg, startup, pump, pfd, divider and ldw cells and
benches have not changed since, so their tables below still hold. The ring and the gate bench have
changed, so the vco and gate figures of that set are replaced. The second set was made on
2026-12-23 and is listed under Runs, with commit, folder, CPU (user and system) and load average.
A third set reran the vco bench before and after a nodeset that mends its operating point at
ss_rc08 -40 C, and is listed there too.

## Misses

| miss | status | runs |
|---|---|---|
| The vco bench chose its supply runs by res_scale (1.2 at ss), so it skipped the step at ss with 0.8 and made it at ff with 1.2 | mended in 4631631: the deck reads the oxide thickness of the model cards (1.25 nm ss, 1.0 nm tt, 0.75 nm ff), and also makes the VDD step at 125 C with VDD at 0.665 V at any process. The CI points read as before (ss 125 C 0.0071021%, tt 25 C 0.0053631%, range figures to all printed digits) | vco_ss_125, vco_tt_25, vco_ff_rc12 |
| vco supply step at ss_rc08 | 0.0350% at 125 C, met (limit 0.05%), but over the 0.02% design target of the budget | vco_ss_rc08_125 |
| vco supply step at fast_hot_low | 0.0160%, met | vco_ff_125_lowvdd |
| bias line at fast_hot_low, VREF 0.048% and IREF_VCO 0.105% | VREF 0.047% stays over the 0.01% VREF share of the supply-step budget, while the vco bench's step is met there. The IREF_VCO figure was an operating-point tolerance error of the bench and is 0.021% (bench mended in 1786d4e) | bias_r2_ff_125_lowvdd, priv_bias |
| bias IREF_VCO start-up 949 ns at slow_cold | the bench released FS after 32 reference cycles, before the unit sink gate was up, and 949 ns is its whole run less the time before EN. The controller releases FS 131 cycles after EN at the earliest. With the bench mended to that release (8572f29) IREF_VCO settles in 298 ns, and the release moves it by -0.004% | bias_r2, priv_bias |
| bias, pump and pfd refuse the passive conditions | a limitation of signoff (below). `make passives` runs their decks with ngspice directly, and their figures are in the tables below | passives, passives_r2 |
| divider refuses the passive conditions | the divider and outbuf cells hold no resistor, so res_scale does not reach the bench. signoff runs it with cap_scale alone, and the figures equal those of the direct run with both scales to every printed digit | divider_ss_c08, divider_ff_c12 |
| vco at ss_rc08, -40 C | the operating point of the band 0 run did not converge, so the bench printed no figure (ring note, simulation notes). Mended by a nodeset of 0.30 V on IREF_VCO, which moves the supply step at the CI points by at most 0.6 ppm of frequency and f_high at tt 25 C by 41 ppm (table below) | vco_ss_rc08_cold_mid, vco_ss_rc08_m40_before, vco_ss_rc08_m40_after |
| model at slow_cold | the noise characterisation's core deck stops with a time step too small, after the band table, the loop and the relock (1.952 us) are printed, so the bench prints no jitter or supply figure there. Listed, not mended (coldstart note, simulation failures) | build/model_ss_-40 on 2e65ed0, 190 CPU s |
| coldstart at slow_cold | the ring is 0.22% off its tail mean when FS falls, which the controller's wait after FS covers: calibration starts with the ring within 0.0093% and the model's cold start locks (coldstart note) | build/cs_ss_-40 on 2e65ed0, 1964 CPU s |
| vco against the architecture's 1.2 to 3.6 GHz design range | f_low 1.289 GHz at ss_rc08 125 C and 1.356 GHz at 25 C, f_high 3.448 GHz at ff_rc12 -40 C. The specification's rows hold | as below |

## signoff and the passive conditions

`signoff sim bench/blocks.toml bias --corner ss --at res_scale=0.8 --at cap_scale=0.8` stops before
any simulation with "SIGNOFF ERROR: the deck of bench bias never uses {res_scale}, which this row
or its corners set", and so do pump and pfd. Their decks use cap_scale for the wire loads, and the
cells that signoff supplies to them hold every scaled resistor (bias 8, pump 2, filter 1). signoff
looks for the name in the bench's own deck alone, and `signoff help spec` offers no setting for a
deck whose scaled parts sit in its cells. We add no resistor to a deck for the sake of that check.
`make passives` (bench/passives.py) writes the corner's header from the locked limits with both
scales swapped, includes the library cells and the bench deck, runs ngspice and prints what the
deck prints. At ss 125 C with the corner's own 1.2 it gave bench bias's figures exactly as signoff
does. It judges nothing.

## vco (rows: f_low at most 1.5 GHz, f_high at least 3.0 GHz, overlap at least 25%, step at most 0.05%)

| condition | f_low (GHz) | f_high (GHz) | overlap (%) | supply step (%) | band at 3 GHz | S of the ring | S x abs(H_REG2) 1 MHz (dB) |
|---|---|---|---|---|---|---|---|
| ss 125 C (CI point) | 0.931 | 3.722 | 56.6 | 0.0071 | 23 | -0.235 | -49.2 |
| tt 25 C (CI point) | 1.092 | 4.147 | 57.1 | 0.0054 | 19 | | |
| slow_cold (ss -40 C, CI point) | 0.991 | 3.607 | 56.2 | | 25 | +0.177 | -56.8 |
| fast_hot_low | 1.170 | 4.699 | 56.0 | 0.0160 | 15 | | |
| ss_rc08 125 C | 1.289 | 4.516 | 56.4 | 0.0350 | 14 | -0.043 | -63.5 |
| ss_rc08 25 C | 1.356 | 4.554 | 56.4 | | 14 | +0.139 | -57.3 |
| ss_rc08 -40 C | 1.361 | 4.525 | 55.4 | | 14 | +0.296 | -52.1 |
| ff_rc12 -40 C | 0.882 | 3.448 | 58.1 | | 28 | | |
| ff_rc12 25 C | 0.870 | 3.581 | 58.2 | | 26 | | |
| ff_rc12 125 C | 0.818 | 3.617 | 56.5 | | 26 | | |

The ss_rc08 -40 C row comes from the deck with the IREF_VCO nodeset (vco_ss_rc08_m40_after), and
the other rows from the deck before it. The supply step is made at 125 C alone, so slow_cold, the
ss corner at -40 C, has none, and `signoff sim` reports that row as not measured there, as at every
point but ss 125 C and tt 25 C.

The supply step at ss_rc08 is five times that at ss. In the step run VDD_VCO rises by 0.064%
(0.060% at ss), and the bias cell's IREF_VCO line is 0.057% (0.029% at ss), so the IREF_VCO path
gives more. The ring's S is -0.04 there against -0.23 at ss, so the rise of VDD_VCO takes back
0.003 points of the step instead of 0.014. The figures did not move with the supply runs solved to reltol 1e-4 (priv_vco).

### The IREF_VCO nodeset

The vco deck gives IREF_VCO a start value of 0.30 V, so that the first operating point converges
at ss -40 C with the passives at 0.8. We ran the bench before and after the change at that
crossing and at the two CI points whose figures the nodeset can move (tt 25 C, and ss 125 C, which
carries the supply-step row). The crossing before the change stopped at its first operating point
("Transient op failed, timestep too small"), as in the first set.

| point | deck | f_low (GHz) | f_high (GHz) | overlap (%) | supply step (%) | S of the ring | S x abs(H_REG2) 1 MHz (dB) |
|---|---|---|---|---|---|---|---|
| tt 25 C | before | 1.09192 | 4.14697 | 57.1475 | 0.0053631 | | |
| tt 25 C | after | 1.09192 | 4.14680 | 57.1442 | 0.0053333 | | |
| ss 125 C | before | 0.931241 | 3.72148 | 56.5594 | 0.0071021 | -0.23478 | -49.153 |
| ss 125 C | after | 0.931241 | 3.72148 | 56.5599 | 0.0070429 | -0.23475 | -49.154 |
| ss_rc08 -40 C | before | no figure | | | | | |
| ss_rc08 -40 C | after | 1.36118 | 4.52509 | 55.3992 | not made at -40 C | +0.29593 | -52.147 |

Every row holds at the crossing with the mended deck. The ring's S of +0.296 there is the largest
of the table, still within the budget's 0.3, and S x abs(H_REG2) is at most -48.0 dB up to
100 MHz (-50.0, -49.1, -48.9 and -48.0 dB at 3, 10, 30 and 100 MHz). At the CI points the
supply step moved by 0.3 ppm of frequency at tt 25 C and 0.6 ppm at ss 125 C (0.56% and 0.83% of
the figure), the largest band figure by 41 ppm (f_high at tt 25 C), and f_low not at all. Every
move is far inside the rows' margins.

## bias, pump, pfd, divider

Bias on the present bench (FS released 524 ns after EN, line points at reltol 1e-5), the others on
the cells and benches of both sets.

| bench, condition | figures |
|---|---|
| bias, slow_cold | VREF 0.4040 V, IREF_VCO 4.18 uA, line VREF -0.002% and IREF_VCO 0.016%, start-up 154 / 298 ns |
| bias, fast_hot_low | VREF 0.3949 V, IREF_VCO 6.34 uA, line VREF 0.047% and IREF_VCO 0.021%, start-up 60 / 140 ns |
| bias, ss_rc08 | VREF 0.4020 V, IREF_VCO 6.32 uA, line VREF 0.053% and IREF_VCO 0.057%, start-up 61 / 177 ns |
| bias, ff_rc12 | VREF 0.4000 V, IREF_VCO 4.20 uA, line VREF 0.003% and IREF_VCO 0.002%, start-up 144 / 219 ns |
| pump, slow_cold | mismatch 0.09% at 0.15 V and 0.32% at 0.45 V (target 5%), Icp 33.4 uA at TRIM 21 |
| pump, fast_hot_low | mismatch -0.37% and -2.77%, Icp 57.8 uA at TRIM 21 |
| pump, ss_rc08 | mismatch 0.86% and 0.77%, Icp 53.3 uA at TRIM 21 |
| pump, ff_rc12 | mismatch 0.006% and 0.11%, Icp 35.0 uA at TRIM 21 |
| pfd, slow_cold | lock pulse 50 ps, LDW high at zero error, charge 0.29 fC at zero |
| pfd, fast_hot_low | lock pulse 39 ps, LDW high at zero error, charge 0.62 fC at zero |
| pfd, ss_rc08 | lock pulse 52 ps, LDW high at zero error, charge 0.65 fC at zero, LDW edges +62.5 / -62.5 ps, gain 0.059 fC/ps |
| pfd, ff_rc12 | lock pulse 38 ps, LDW high at zero error, charge 0.29 fC at zero, LDW edges +47.2 / -46.3 ps, gain 0.039 fC/ps |
| divider, slow_cold | exact (div_ok 1), FB duty 16.3%, delay 33 ps |
| divider, fast_hot_low | exact (div_ok 1), FB duty 16.4%, delay 25 ps |
| divider, ss_rc08 (cap_scale 0.8) | exact (div_ok 1), FB duty 16.3%, delay 34 ps |
| divider, ff_rc12 (cap_scale 1.2) | exact (div_ok 1), FB duty 16.5%, delay 22 ps |

Icp x R holds across the passive conditions (53.3 uA x 0.8 against 35.0 uA x 1.2, both 42 uA
times the nominal R), as IREF = VREF/R intends.

## gate (row: no glitches)

Second set, commit daca9a6.

| condition | glitches | shortest pulse (%) | bands 3.0 / 1.5 GHz | IN to CLKOUT (ps) | CPU (s) |
|---|---|---|---|---|---|
| slow_cold | 0 | 47.4 | 25 / 5 | 62.5 | 101.5 |
| fast_hot_low | 0 | 48.6 | 16 / 2 | 41.6 | 100.5 |
| ss_rc08 | 0 | 48.0 | 14 / 0 | 59.5 | 110.9 |
| ff_rc12 | 0 | 47.8 | 28 / 7 | 39.7 | 109.4 |

At ss_rc08 the 1.5 GHz case takes band 0, the lowest, which runs at 1.427 GHz there.

The reg, startup and ldw tables below are from the first set.

## reg (targets: REG1 at least 25 dB at full load, REG2 regulates, S x abs(H) at most -41 dB)

| condition | REG1 VOUT (V) | REG1 gain (dB) | REG2 VOUT (V) | REG2 gain (dB) | REG2 margin (deg) | abs(H) 1 / 3 MHz (dB) |
|---|---|---|---|---|---|---|
| slow_cold | 0.6172 | 41.9 | 0.5652 | 51.3 | 67 | -39.4 / -38.1 |
| fast_hot_low | 0.6188 | 27.3 | 0.5672 | 38.4 | 72 | -36.5 / -34.8 |
| ss_rc08 | 0.6184 | 25.2 | 0.5667 | 36.2 | 76 | -33.0 / -31.4 |
| ff_rc12 | 0.6175 | 58.3 | 0.5657 | 56.3 | 59 | -45.6 / -43.9 |

## startup (REG1 0.60 V and REG2 0.55 V at 3 us)

| condition | REG1 end / peak (V) | REG2 end / peak (V) | settled REG1 / REG2 (ns) |
|---|---|---|---|
| slow_cold | 0.6059 / 0.6065 | 0.5565 / 0.5597 | 595 / 1658 |
| fast_hot_low | 0.5933 / 0.5933 | 0.5463 / 0.5468 | 277 / 57 |
| ss_rc08 | 0.6033 / 0.6033 | 0.5562 / 0.5571 | 334 / 186 |
| ff_rc12 | 0.6002 / 0.6006 | 0.5507 / 0.5530 | 524 / 750 |

## ldw (target: rails within 10% of VDD)

| condition | OUT high / low (% of VDD) | delay rise / fall (ps) |
|---|---|---|
| slow_cold | 100 / 0.0000 | 16.0 / 31.8 |
| fast_hot_low | 99.994 / 0.0085 | 11.2 / 21.2 |
| ss_rc08 | 99.996 / 0.0069 | 15.2 / 29.5 |
| ff_rc12 | 100 / 0.0000 | 12.4 / 22.2 |

## Runs

Second set, 2026-12-23, each in build/crossings/FOLDER, one thread a run beside other work. CPU is
user plus system of the whole command. The vco deck of 4631631,
5c99d4c and 1786d4e is the present one.

| folder | command | commit | CPU (s) | load average |
|---|---|---|---|---|
| vco_ss_125 | `signoff sim signoff/dalrail.toml vco --corner ss --at temp=125` | 4631631 | 94.9 | 3.2 |
| vco_tt_25 | `signoff sim signoff/dalrail.toml vco --corner tt --at temp=25` | 4631631 | 83.3 | 3.2 |
| vco_ss_rc08_125 | `... vco --corner ss --at temp=125 --at res_scale=0.8 --at cap_scale=0.8` | 4631631 | 107.7 | 4.1 |
| vco_ff_125_lowvdd | `... vco --corner ff --at temp=125 --at vdd=0.665` | 4631631 | 87.5 | 3.7 |
| vco_ff_rc12 | `... vco --corner ff --at temp=-40,25,125 --at res_scale=1.2 --at cap_scale=1.2 -j 1` | 5c99d4c | 202.0 | 6.8 |
| vco_ss_rc08_cold_mid | `... vco --corner ss --at temp=-40,25 --at res_scale=0.8 --at cap_scale=0.8 -j 1` | 1786d4e | 194.7 | 6.1 |
| vco_slow_cold | `... vco --corner ss --at temp=-40` | daca9a6 | 87.0 | 5.5 |
| priv_vco | the three vco decks above at 125 C, run by ngspice with reltol 1e-4 from the supply runs on | 4631631 | 113.5, 89.1, 121.2 | 6.7 to 7.3 |
| priv_vco3 | the ss 125 C deck with and without the IREF_VCO nodeset, run by ngspice with reltol 1e-4, abstol 1e-15 and vntol 1e-9 from the supply runs on (0.0071021% and 0.0070429%) | 4631631, 4cd7eb4 | 92.3, 95.0 | 4.8 |
| bias_r2 | `signoff sim bench/blocks.toml bias --corner tt,ss,ff --at temp=-40,125 -j 2` | 1786d4e | 46.5 | 6.6 |
| bias_r2_tt_25, bias_r2_ff_125_lowvdd | `... bias --corner tt --at temp=25` and `... bias --corner ff --at temp=125 --at vdd=0.665` | 1786d4e | 8.5, 8.6 | 7.0 |
| passives_r2 | `bench/passives.py --bench bias` (bias at ss_rc08 and ff_rc12) | 1786d4e | 16.7 | 6.7 |
| build/passives (the target's own folder) | `make passives`, all three benches at both conditions, every figure equal to the runs above | 4913100 | 398.0 (bias 8.4, 8.1, pump 17.6, 14.9, pfd 197.4, 149.4) | 4.6 |
| passives | pump and pfd at ss_rc08 | 8572f29 with bench/passives.py before its commit | 12.7, 152.6 | 4.7 |
| passives | `bench/passives.py --bench pump --bench pfd --condition ff_rc12` | 5c99d4c | 15.1, 193.4 | 7.3 |
| passives | divider at both conditions, by ngspice | 8572f29 with bench/passives.py before its commit | 100.2, 106.6 | 4.7 |
| divider_ss_c08, divider_ff_c12 | `... divider --corner ss --at cap_scale=0.8` and `--corner ff --at cap_scale=1.2` | 8572f29 | 104.8, 110.9 | 7.5, 7.1 |
| gate_slow_cold, gate_fast_hot_low, gate_ss_rc08, gate_ff_rc12 | `signoff sim signoff/dalrail.toml gate` with the conditions' `--at` | daca9a6 | 101.5, 100.5, 110.9, 109.4 | 5.1, 5.1, 6.8, 6.8 |
| bias_ss_m40 | `signoff sim bench/blocks.toml bias --corner ss --at temp=-40`, the bench before its mends (IREF_VCO start-up 948.9 ns) | 680e772 | 5.4 | 1.9 |
| priv_bias | bench bias's deck at ss -40 C with FS at 32 and at 131 cycles and a 4 us run (from bias_ss_m40), and its two operating points at ff 125 C 0.665 V at reltol 1e-3 to 1e-6 (from the 8572f29 bench), by ngspice | 680e772, 8572f29 | a few seconds each, not timed | 3.2 to 7.3 |

Third set, the IREF_VCO nodeset, each in build/FOLDER, one thread a run beside other work (load
average 1 to 9). The before runs are on commit 2e65ed0. The after runs are on its tree with the
nodeset added to the vco deck, which commit 5a3b112 holds.

| folder | command | CPU (s) |
|---|---|---|
| vco_tt_25_before, vco_tt_25_after | `signoff sim signoff/dalrail.toml vco --corner tt --at temp=25` | 84.7, 83.7 |
| vco_ss_125_before, vco_ss_125_after | `... vco --corner ss --at temp=125` | 96.4, 87.6 |
| vco_ss_rc08_m40_before, vco_ss_rc08_m40_after | `... vco --corner ss --at temp=-40 --at res_scale=0.8 --at cap_scale=0.8` | 100.2, 86.8 |

The earlier bias runs on 8572f29 (bias_mended, bias_tt_25, bias_ff_125_lowvdd) are superseded by
bias_r2, whose only change is the reltol of the line points. The runs on 4cd7eb4 (folders n_vco_*)
carried the same nodeset, which was taken out again then and is back in the deck since the third
set.
