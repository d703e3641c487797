# REG2

## Design

REG2 makes VDD_VCO = VREF x 0.55/0.40 for the ring alone. It follows REG1's structure: an NMOS pair
(rvt, l = 60n, 120 uA tail) with a PMOS mirror load, a PMOS drive whose current is mirrored four
times into a diode-connected PMOS, and a pass device (rvt, 32000 fins, l = 20n) that mirrors that
diode 25 times. The pass device runs in weak inversion at 5 mA, where gds is lowest for the 94 mV
of headroom. The decap on VOUT is 1 nF and sets the dominant pole.

Between the diode and the pass gate sits the low-pass that sets this design apart: a MOS resistor
(PMOS, 400 fins, gate on VSS, about 60 ohm) and a MOS capacitor returned to VDD (NMOS, 4000 fins,
l = 200n, channel on VDD), together with the pass device's own gate capacitance. Its pole is placed
with the amplifier's poles, above the loop crossing. Above it the pass gate follows VDD through
the capacitor, and below it the gate follows VDD through the diode, so the pass device's
gate-source voltage stays quiet and only its gds couples the supply into VOUT. Inside the loop
bandwidth that residue is divided by the loop gain.

The first-stage output also drives a 3 pF capacitor into a diode-connected PMOS biased at about
0.9 uA. Above a few MHz the stage gain is then set by the ratio of the pair current to that bias,
while the full gain holds at DC. The crossing still moves with the pass device's gm and the
decap's spread, from 100 MHz at ss to 425 MHz at ff, and the margin at ff sets how high the
mid-band gain can go. A 100 uA divider sinks the pass device's leakage at 125 C, and a 20 kohm
pull-up on the diode node lets the loop turn the pass device off at no load.

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 0.7 V supply and ground |
| EN | in | enable, active high |
| VREF | in | 0.400 V reference |
| IREF | sink | 10 uA from the bias cell, taken by a diode-connected PMOS |
| VOUT | out | 0.550 V, up to 5 mA, 1 nF on chip |

## Results

Bench reg, VDD 5 mV under the corner value (0.660 V at ss) and VREF 0.412 V, 3% high, so the
target output is 0.5665 V. Loads are NMOS mirror sinks set to 5 mA (full) and 7.5 mA (heavy),
standing for the ring's current-starved supply current; they draw about 7% more than set. Loop
gain is read at 10 Hz with the loop broken at the feedback node. Supply transfer abs(H_REG2) is
VOUT over VDD with the loop closed. The line figure is the share of VOUT that a settled 1% VDD
step moves it by.

| run | VOUT full (V) | loop gain none / full / heavy (dB) | phase margin none / full / heavy (deg) | crossing full (MHz) | line, full (%) |
|---|---|---|---|---|---|
| tt 25 C | 0.5658 | 54.3 / 51.0 / 49.7 | 67 / 65 / 63 | 234 | 0.006 |
| tt -40 C | 0.5656 | 62.3 / 54.8 / 53.6 | 60 / 61 / 57 | 300 | 0.005 |
| tt 125 C | 0.5668 | 27.7 / 43.6 / 42.7 | 87 / 73 / 71 | 148 | 0.009 |
| ss 125 C | 0.5656 | 25.2 / 37.5 / 35.3 | 88 / 78 / 78 | 102 | 0.021 |
| ss -40 C | 0.5652 | 61.5 / 51.3 / 49.0 | 66 / 67 / 64 | 206 | 0.009 |
| ff -40 C | 0.5660 | 62.3 / 55.6 / 54.9 | 52 / 54 / 49 | 425 | 0.004 |
| ff 125 C | 0.5677 | 28.7 / 46.0 / 45.9 | 86 / 68 / 64 | 204 | 0.005 |

| run, load | abs(H) 1 MHz (dB) | 3 MHz | 10 MHz | 30 MHz | 100 MHz |
|---|---|---|---|---|---|
| tt 25 C, full | -42.3 | -40.7 | -40.3 | -40.2 | -39.4 |
| tt 25 C, heavy | -39.6 | -38.2 | -37.8 | -37.7 | -37.4 |
| ss 125 C, full | -32.2 | -31.5 | -31.4 | -31.5 | -32.6 |
| ss 125 C, heavy | -28.5 | -27.9 | -27.8 | -27.9 | -28.8 |
| ss -40 C, full | -39.4 | -38.1 | -37.8 | -37.8 | -37.3 |
| ff -40 C, full | -46.2 | -44.0 | -42.8 | -42.6 | -42.0 |
| ff 125 C, full | -43.5 | -41.6 | -40.9 | -40.7 | -38.8 |

At ss and 125 C the output holds 0.5656 V at full load, 94.4 mV of dropout, and abs(H_REG2) stays
at -31.4 dB or better from 1 to 10 MHz. With a ring gain S of 0.3 this is -41.9 dB against the
-41 dB budget. The heavy load (1.5 times full) is 3.5 dB worse. The settled line share at ss and
125 C is 0.021%, twice the 0.01% budget; it is set by the amplifier's DC gain. At no load the
output sits up to 20 mV high at 125 C (0.5846 V at ss, 0.5860 V at ff) for the same reason as in
REG1. Quiescent current, bench divider removed, is 260 uA at no load and 573 uA at full load at
tt (219 and 530 uA at ss, 327 and 659 uA at ff), the 100 uA divider included.

Crossings, bench reg at full load: ff at 125 C on a 0.665 V corner supply gives 72 degrees,
-36.5 dB at 1 MHz and -34.2 dB at 10 MHz. Passives against transistors gives 76 degrees and -31.0 dB
at 10 MHz for ss with res_scale and cap_scale at 0.8, and 59 degrees (54 at heavy load) and
-43.5 dB for ff with both at 1.2.

## Start-up

Bench reg_startup starts bias, REG1 and REG2 together from EN with FS high for 32 reference cycles.
REG2 carries a ring-like sink of about 2.5 mA mirrored from IREF_VCO. Settling is the last time
VOUT stands more than 0.1% from its value at 3 us, counted from EN.

| run | VOUT at 3 us (V) | peak (V) | settled (ns) |
|---|---|---|---|
| tt 25 C | 0.5538 | 0.5728 | 265 |
| tt -40 C | 0.5534 | 0.5782 | 234 |
| tt 125 C | 0.5508 | 0.5651 | 120 |
| ss 125 C | 0.5534 | 0.5580 | 422 |
| ss -40 C | 0.5561 | 0.5699 | 1268 |
| ff -40 C | 0.5517 | 0.5880 | 129 |
| ff 125 C | 0.5486 | 0.5778 | 80 |

The overshoot reaches 6.6% at ff and -40 C. At ss and -40 C the output follows VREF, which leaves
the FS window 0.15% high and settles with the bias filter.

## Design failures

- The first cut drove the pass mirror from an NMOS common-source stage, whose gate sat on the
  first stage's output. That output rides on VDD (mirror load), while the NMOS gate is referred to
  VSS, so supply ripple reached the pass gate almost one for one and abs(H) was -20 dB at 1 MHz.
  The drive is now a PMOS from VDD, and every later node is a current or a diode voltage on VDD.
- With an 8000-fin pass device the ratio of gm to gds at 94 mV was about 4, and 29 uA of leakage
  at ss and 125 C held VOUT above target at no load. The pass device is now 32000 rvt fins with
  a 100 uA divider.
- The first MOS capacitor was a PMOS with drain, source and bulk all on VDD. At -40 C every
  operating point failed gmin stepping (singular internal nodes, then NaN) and some returned no
  result. An NMOS with its channel on VDD gives less capacitance but converges directly.
- An ideal current-source load on VOUT made the cold operating points run away to kilovolts when
  Newton started far from the answer. The bench now loads VOUT with an NMOS mirror sink, and
  loads from other benches should be transistors too.
- The vco bench's AC run of the supply path (S x abs(H_REG2)) did not reach an operating point at
  ss and -40 C, so the path went unmeasured at the cold end. That run disabled the main bias and
  REG2 but left them in the deck, and the unpowered ring and outbuf kept nodes that only device
  leakage tied to anything (ngspice named outbuf's latch nodes master_n, nst_n and nst_p as
  singular). At -40 C that leakage is too small for the matrix, and gmin stepping, source stepping
  and the transient operating point all failed. The AC run now reads in the second bias and REG2
  with their load alone, without a node shunt, and converges at ss at -40, 25 and 125 C. At ss
  and -40 C the ring's S is +0.175 and S x abs(H_REG2) is -56.9 dB at 1 MHz and -54.4 dB at
  100 MHz (vco bench, commit 344244c). On the bench's third cut (commit c74b2c1) S is +0.177 and
  the path -56.8 dB at 1 MHz.
- Our first phase margins came from a 1 MH and 1 F loop break, which read up to 18 degrees low at
  ff and drove some sizing choices the wrong way. The bench now injects a series test source at
  the amplifier's gate, and every figure above comes from that.
