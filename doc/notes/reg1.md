# REG1

## Design

REG1 makes VDD_CP = 1.5 x VREF (0.600 V) for the PFD, the pump and the preset. The error amplifier
is an NMOS pair (rvt, l = 60n, 10 uA tail from IREF) with a PMOS mirror load. Its output drives a
PMOS whose current is mirrored four times by NMOS devices into a diode-connected PMOS, and the pass
device (rvt, 2400 fins, l = 20n) mirrors that diode 25 times. Every node after the first stage is
a current or a diode voltage taken from VDD, so the pass gate-source voltage does not follow
supply ripple. The pass device sits in weak inversion at full load, which gives the best ratio of
gm to gds that 42 mV of headroom allows.

The output capacitor (50 pF) sets the dominant pole. A series 30 kohm and 2 pF from the first-stage
output to VDD keeps the full amplifier gain at DC and lowers it above a few MHz, so the crossing
stays below the amplifier's own poles. A 20 uA divider (10 kohm over 20 kohm) sinks the pass
device's leakage at 125 C, and an 80 kohm pull-up on the pass gate lets the loop turn it fully
off at no load. EN low parks both gates at VDD and the tail at VSS.

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 0.7 V supply and ground |
| EN | in | enable, active high |
| VREF | in | 0.400 V reference |
| IREF | sink | 5 uA from the bias cell, taken by a diode-connected PMOS |
| VOUT | out | 0.600 V, up to 300 uA |

## Results

Bench reg, VDD 5 mV under the corner value (0.660 V at ss) and VREF at 0.412 V, 3% high, so the
target output is 0.618 V. Loads are NMOS mirror sinks set to 300 uA (full) and 450 uA (heavy);
they draw about 7% more than set. Loop gain is read at 10 Hz with the loop broken at the
feedback node.

| run | VOUT full (V) | loop gain none / full / heavy (dB) | phase margin none / full / heavy (deg) | crossing at full load (MHz) |
|---|---|---|---|---|
| tt 25 C | 0.6178 | 54.2 / 48.3 / 46.9 | 73 / 88 / 89 | 55 |
| tt -40 C | 0.6175 | 62.3 / 54.3 / 52.8 | 77 / 86 / 87 | 78 |
| tt 125 C | 0.6191 | 31.7 / 37.8 / 37.2 | 66 / 92 / 94 | 34 |
| ss 125 C | 0.6176 | 23.5 / 26.4 / 24.9 | 78 / 120 / 130 | 17 |
| ss -40 C | 0.6171 | 54.5 / 41.9 / 39.5 | 79 / 94 / 97 | 49 |
| ff -40 C | 0.6177 | 63.9 / 57.9 / 57.2 | 74 / 84 / 84 | 116 |
| ff 125 C | 0.6199 | 36.0 / 43.9 / 43.9 | 63 / 86 / 87 | 49 |

At ss and 125 C the output holds 0.6176 V at full load, which is 42.4 mV of dropout with 26.4 dB of
loop gain. At 1.5 times full load the loop gain there is 24.9 dB. At no load the output sits up to
10 mV high at 125 C (0.6262 V at ss, 0.6278 V at ff), because the pass device's leakage leaves the
amplifier little range. Quiescent current, from the same bench deck with the bench divider
removed, is 47 uA at no load and 69 uA at full load at tt (39 and 67 uA at ss, 60 and 83 uA at
ff), the 20 uA divider included.

Crossings, bench reg at full load: ff at 125 C on a 0.665 V corner supply gives 0.6188 V and
27.3 dB; ss with res_scale and cap_scale at 0.8 gives 0.6184 V and 25.2 dB; ff with both at 1.2
gives 58.3 dB. The phase margin stays above 85 degrees in all three.

## Start-up

Bench reg_startup (see the REG2 note) gives REG1 at 3 us 0.6032 V at tt, 0.6009 V at ss and
0.6014 V at ff, settled within 0.1% by 385, 552 and 250 ns after EN. The largest overshoot is
0.13%, at ss and -40 C, where the output settles only after 1260 ns, following VREF.

## Design failures

- The first cut had a rvt drive device of 4 fins. At ss and 125 C its moderate inversion halved
  the gain of the current mirrors, and the loop gain at full load was 24 dB. A 12-fin drive and a
  stronger pull-up on the pass gate (80 kohm instead of 320 kohm) raised it to 26.4 dB.
- Longer input and load devices (l = 100n to 150n) lowered the loop gain, because the pair's
  higher Vgs squeezed the tail device into triode. Output conductance in this kit barely falls
  with length at these currents, so we kept l = 60n.
