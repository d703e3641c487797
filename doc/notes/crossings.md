# Crossings

We ran each block's shortest bench once, outside CI, at the four crossings that the specification's
ranges allow:

| condition | process | VDD (V) | temp (C) | res_scale, cap_scale |
|---|---|---|---|---|
| slow and cold | ss | 0.665 | -40 | 1.2 |
| fast and hot at low supply | ff | 0.665 | 125 | 0.8 |
| ss against passives low | ss | 0.665 | 125 | 0.8 |
| ff against passives high | ff | 0.735 | -40 | 1.2 |

Each run is `signoff sim` with the corner and `--at` for the changed values, and its folder is
build/crossings/BENCH_CONDITION (slow_cold, fast_hot_low, ss_rc08, ff_rc12). The vco bench keeps its
own temperature sweep (-40, 25 and 125 C) in the two passive conditions. The spice/ folder had no
uncommitted change during any run (09:43 to 10:37 UTC). The loop, model and coldstart benches were
not run.

## Misses and failed runs

- Bench pump, pfd, bias and divider refuse both passive conditions ("the deck of bench NAME never
  uses {res_scale}, which this row or its corners set"). These blocks have no result there.
- vco, ss_rc08: no supply-step figure. The deck picks the slow corner by res_scale = 1.2, so at ss
  with 0.8 it skips the step, and at ff with 1.2 it runs it. The deck should key on the process.
- vco, fast_hot_low: no supply-step figure, since that row is held at ss alone.
- bias, fast_hot_low: VREF line 0.048% and IREF_VCO line 0.105% for a 1% step, against the 0.01%
  that the supply-step budget gives VREF.
- bias, slow_cold: IREF_VCO settles in 949 ns, against 176 ns in the bias note at ss -40 C.
- vco against the architecture's 1.2 to 3.6 GHz design range: f_low 1.273 GHz (fast_hot_low) and
  1.401 GHz (ss_rc08), f_high 3.407 GHz (ff_rc12). The specification's rows still hold.

## vco (rows: f_low at most 1.5 GHz, f_high at least 3.0 GHz, overlap at least 25%, step at most 0.05%)

| condition | f_low (GHz) | f_high (GHz) | overlap (%) | supply step (%) | band at 3 GHz | CPU (s) |
|---|---|---|---|---|---|---|
| slow_cold | 0.953 | 3.540 | 59.4 | 0.0117 | 26 | 430 |
| fast_hot_low | 1.273 | 4.955 | 55.2 | not run | 13 | 315 |
| ss_rc08, worst of 3 temps | 1.401 | 4.478 | 55.9 | not run | 12 to 15 | 890 |
| ff_rc12, worst of 3 temps | 0.898 | 3.407 | 55.6 | 0.0094 | 23 to 29 | 1866 |

## gate (row: no glitches)

| condition | glitches | shortest pulse (%) | bands 3.0 / 1.5 GHz | IN to CLKOUT (ps) | CPU (s) |
|---|---|---|---|---|---|
| slow_cold | 0 | 47.5 | 27 / 5 | 62 | 214 |
| fast_hot_low | 0 | 48.5 | 13 / 1 | 42 | 233 |
| ss_rc08 | 0 | 47.8 | 12 / 0 | 59 | 219 |
| ff_rc12 | 0 | 47.8 | 29 / 7 | 40 | 215 |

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

## bias, pump, pfd, divider (slow_cold and fast_hot_low only)

| bench, condition | figures |
|---|---|
| bias, slow_cold | VREF 0.4040 V, IREF_VCO 4.18 uA, line VREF -0.002% and IREF_VCO 0.017% |
| bias, fast_hot_low | VREF 0.3949 V, IREF_VCO 6.34 uA, line VREF 0.048% and IREF_VCO 0.105% |
| pump, slow_cold | mismatch 0.09% at 0.15 V and 0.32% at 0.45 V (target 5%), Icp 33.4 uA at TRIM 21 |
| pump, fast_hot_low | mismatch -0.37% and -2.77%, Icp 57.8 uA at TRIM 21 |
| pfd, slow_cold | lock pulse 50 ps, LDW high at zero error, charge 0.29 fC at zero |
| pfd, fast_hot_low | lock pulse 39 ps, LDW high at zero error, charge 0.62 fC at zero |
| divider, slow_cold | exact (div_ok 1), FB duty 16.3%, delay 33 ps |
| divider, fast_hot_low | exact (div_ok 1), FB duty 16.4%, delay 25 ps |

## ldw (target: rails within 10% of VDD)

| condition | OUT high / low (% of VDD) | delay rise / fall (ps) |
|---|---|---|
| slow_cold | 100 / 0.0000 | 16.0 / 31.8 |
| fast_hot_low | 99.994 / 0.0085 | 11.2 / 21.2 |
| ss_rc08 | 99.996 / 0.0069 | 15.2 / 29.5 |
| ff_rc12 | 100 / 0.0000 | 12.4 / 22.2 |
