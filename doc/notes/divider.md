# Divider

The feedback divider takes CKDIV from outbuf and divides it by N = 6 to 12. It is a
pulse-swallow design in TSPC logic:

- a 2/3 prescaler of two TSPC flip-flops runs at the full clock rate;
- a 3-bit down counter, clocked by the prescaler output, counts M = N3 N2 N1 prescaler cycles
  and loads M again at its terminal count (state 1);
- in the terminal cycle the prescaler divides by 3 when N0 is set, so N = 2M + N0;
- FB is the terminal count sampled by a flip-flop on CK, so its rising edge, the one the PFD
  compares, sits one flip-flop delay after a CK rising edge.

N is read only at the terminal count, so a new modulus takes effect from the next FB period.
FB stays high for one prescaler cycle, 2 or 3 clock periods, which is 17% of the FB period at
N = 12 and 33% at N = 6 and 9.

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 0.7 V logic supply |
| CK | in | CKDIV from outbuf, 1.2 to 4.5 GHz |
| N0 to N3 | in | modulus, binary, N0 the LSB, valid from 6 to 12 |
| FB | out | divided clock to the PFD, rising edge compared |

The block has 136 devices. The counter logic uses minimum devices because it runs at half the
clock rate or less; only the prescaler and the FB flip-flop see CK.

## Design failures

- The first prescaler lost its f1 pulse at 4.5 GHz. The f2 input sat next to the first-stage
  node x1 in the nmos stack, and f2 rising just after the CK edge kicked the floating x1 up
  by 0.25 V. The second stage then slowly discharged and f1 came back high. We moved the mc
  device to the top of the stack, since mc never moves near a CK edge.
- The operating point of the whole gate bench failed with CK low, because every TSPC output
  floats in that phase. Each flip-flop output now has a weak keeper (l = 60 nm, one fin) on
  the inverter that follows it, which also holds the counter state through the long low phases
  at 1.2 GHz and 125 C.

## Results

Divider testbench: outbuf's CKDIV drives the divider from a 0.55 V clock at 1.2 and 4.5 GHz,
and N steps 6, 9, 12 within each run. Every FB period after the first one at each N was exactly
N clock periods (div_ok = 1).

| corner | div_ok | shortest FB duty | CKDIV to FB rising | CPU |
|---|---|---|---|---|
| tt, 25 C | 1 | 16.4% | 27 ps | 163 s |
| ss, 125 C | 1 | 16.2% | 39 ps | 167 s |
| ff, -40 C | 1 | 16.5% | 20 ps | 155 s |

The shortest duty is N = 12, where FB is high for 2 of 12 clock periods.

A separate frequency search (outbuf and divider, N = 7 so that the swallow path is used) found
the divider still exact at 7 GHz at ff and -40 C, the highest frequency tried. The testbench
shows 4.5 GHz dividing correctly at ss and 125 C as well. The lowest frequency run is 1.2 GHz;
nothing below it was simulated, so the lower limit set by leakage on the dynamic nodes is not
known.
