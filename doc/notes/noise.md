# Noise sources and supply paths of the model

Two functions characterise the transistor blocks at a corner for the phase-domain model.
`bench/model_noise.py` gives every noise source as `(kind, f, psd)` and `bench/model_supply.py`
gives every path from VDD as `(kind, f, transfer)`, in the kinds and units of the model's
interface. Both take the band and TRIM that serve 3.0 GHz at the corner and run their own decks
under the run folder (`noise/` and `supply/`). The grid runs from 7.96 kHz to 200 MHz with ten
points a decade. Every phase noise and random jitter figure here is an estimate from simulated
sensitivities and device noise. The transient runs hold no device noise.

## Ring

The ring runs alone on a clean VDD_VCO at REG2's operating output, with IREF_VCO at the bias
cell's operating current and VCTRL held at 0.30 V. One transient holds a baseline and four
windows: a current of 1% of the diode current into PB, the same into NB, VDD_VCO up by 1% and
VCTRL up by 10 mV. From the window periods we solve the ring's frequency gains to PB and NB
(kpb, knb) and to VDD_VCO with both lines held (kv). The VDD_VCO window also gives S, the relative
gain to VDD_VCO as a whole. This S is taken in a few periods, so it leaves out the slow path
through the NF filter (80 kHz). That path is the reason the vco bench finds a smaller S from
settled operating points, and above 100 kHz the fast S is the one that applies.

The impulse sensitivity comes from a second transient with 36 charge kicks of 1 fC into the
output of stage 1, alternately positive and negative, each two whole periods plus 1/36 of a
period after the last, so the kick phases step evenly through the cycle. Around every kick a line
is fitted to the crossing times of all ten stage edges before it and another to those 1.2
periods after it, each with its own slope. The step between the lines at the kick is its time
shift, and a kick that brings later edges forward counts as a phase advance. The lines need their
own slopes because each kick also nudges the frequency for a while through the slow NF node. The
fit leaves 2.7 to 3.7 fs rms.

At each kick phase the ring is held at its node voltages from a steady cycle of the first run, the
series nodes of stage 1 left free, and a noise analysis gives the short-circuit current noise of
every device into the kicked node. The free nodes and the kicked node start their DC point from
their levels in the run (`.nodeset`). The point is printed, and the run stops if the kicked node
lies more than 50 mV from its held level or a free node leaves the rails by as much. With h the
phase shift per coulomb at each phase and S_w, S_f the white and flicker parts of that noise, the
free-running phase PSD is

    S_phi(f) = N / (2 pi f)^2 x [ mean(h^2 S_w) + sum over devices of mean(h sqrt(S_f))^2 ]

for N equal stages. Flicker is slow against the cycle, so only the mean of h times the noise
amplitude lifts it. The ASAP7 BSIM-CMG model gives finite, non-zero thermal and flicker noise in
`.noise`.

The bias network, REG2 and the IREF_VCO line are taken in one noise analysis. The ring is held at
a DC point and its supply copies REG2's output through a controlled source. One bias cell feeds
REG2 and a second sinks IREF_VCO, so the two shares can be told apart, and node w carries
kv x VDD_VCO + kpb x PB + knb x NB, the ring's frequency deviation. Each device's output noise at w
goes to one source by where it sits, and a device that fits no source stops the run.

| source | kind | devices |
|---|---|---|
| ring | vco | the four devices of each stage, from the impulse sensitivity |
| ring_bias | vco | band DAC legs and switches, the VCTRL transconductor, the PB and NB diodes |
| iref_vco | vco | the bias cell that sinks IREF_VCO and the ring's reference mirror and NF filter |
| vref_reg2 | vco | the bias cell that feeds REG2, through REG2 |
| reg2 | vco | REG2 |
| pump, reg1, pump_bias | current | pump, REG1, the pump's bias cell, with both switches on |
| reference | input | reference buffer |
| divider | input | outbuf's divider clock stages and the divider's retiming stage |
| outbuf | output | outbuf's gate clock stages, output gate and driver |
| outbuf_shared | vco | outbuf's input stage and level shifter, which FB and CLKOUT share |

The two bias cells make the VREF and IREF_VCO shares independent. In the chip they come from one
cell and are partly correlated. All ring sources are scaled from the measured ring frequency to
3.0 GHz as S_phi grows with the square of the carrier.

## Pump

The pump runs on REG1 with its bias cell and with UP and DN tied high, as in a lock pulse. VCTRL is
held at 0.30 V through a noiseless 10 ohm resistor, so the input-referred noise is the
short-circuit current noise. A short detector transient with REF and FB edges together gives the
lock pulse (44.2 ps at tt, against 43.5 ps from the pfd bench) and the duty d. White noise scales
with d and flicker with d^2, since a slow noise gated at the reference rate keeps only its mean.

## Edge paths

We use a delay-noise argument with `.noise` at each crossing. A transient of the reference buffer,
and one of outbuf driving the divider at N = 6 from a 3 GHz source with the ring's measured edge,
give every node. From the FB, CLKOUT and REFB edges we trace back, at each node taking the input
of its driving transistors that switched last. At each traced crossing the circuit is held at
that instant and `.noise` gives the current noise into the node, and the DC point gives the
current I that moves it. With t the time the node takes from 10% of its swing to the crossing, the
edge variance is S_w t / (2 I^2) and slow noise moves the edge by t/I times its current. Edges
that recur at rate r give a timing PSD of 2 sigma^2 / r plus the slow part. The retiming stage
that launches FB is the same at every ratio, and N = 6 gives the first FB edge sooner.

The trace reads the devices of outbuf and the divider from the netlist. Since commit 6528deb
outbuf holds its input stage and level shifter as the cell outbuf_front, so the reader flattens a
subcircuit instance inside a cell and names its devices and nodes as ngspice does (in_b becomes
xoutbuf.xfront.in_b). The model bench at tt printed the same log before (commit 680e772) and after,
line for line but for the CPU times (`signoff sim signoff/dalrail.toml model --corner tt`, 230.3
CPU s against 209.1 s, load average 6.3 to 7.3).

## Supply paths

Each path is per volt of VDD. The held-ring deck is run for AC three times, with only REG2's side,
only the IREF_VCO bias cell or only the band lines on the AC supply, and w gives the ring's
frequency per volt with the gains above. The pump deck's AC run gives the current into VCTRL per
volt times the lock duty, and VDD_CP per volt (REG1's transfer). The edge path runs step VDD up
by 3% after the window that the noise function traces, and the change of each traced delay from
the edge before the step to the edge after it gives seconds per volt (later positive). The noise
function reads each run only up to the step, because it takes a node's levels from its whole
wave. The stages FB and CLKOUT share go to the model as a ring path, -j 2 pi f F times their
delay, and the divider goes as an input delay of opposite sign, since a later FB edge moves the
output as an earlier REF edge does. The delay paths are flat and carry their signs as complex
values.

The detector is on VDD_CP too. The lock pulse deck is run twice more with VDD_CP held 3% below
and 3% above REG1's operating output, the detector and the pump both on it as in the loop, and
the change of each pulse width over the 6% gives the UP and DN widths per volt of VDD_CP. The
model bench passes the pump's UP and DN currents at TRIM, and the model turns the widths into a
move of the static offset and, through REG1's transfer, into a delay of REF (see the model note).
The same runs give the net charge into the held VCTRL per volt, which is printed beside it.

When the model bench runs both functions at the same band and TRIM, the supply function takes
over the ring windows, the lock pulse and both edge path runs from the noise function, since those
decks are the same. A lock pulse or edge path run is taken over only where the deck that the
supply function would write, with VDD_CP and the pump's sink current as printed, is the same text.

## Results

Every table in this section but the detector's comes from runs on the first cut of the ring,
before commit 39cbfc4 moved the band drivers to VDD_VCO, widened the ring's bias network and gave
the IREF_VCO line lower-noise filters. The runs were committed with the two functions in bc5c373.
For the present ring they are superseded in two steps:

- the noise rework's own runs at tt and ss on the ring of commit 39cbfc4, whose random jitter by
  source and deterministic jitter (3.14 ps rms at tt, 2.70 ps pp at ss) are in the ring note's
  noise and supply rework;
- the model bench of every whole sign-off run, which characterises the ring again at each corner
  and gave a deterministic jitter at ss of 2.685 ps pp (clean clone of commit 7f15578) and
  3.14 ps pp (clean clones of 770ffac and eef48b7), within the specification's 12 ps.

Band and TRIM were taken from the vco bench (band nearest 3 GHz, g): 19 and 23 at tt, 21 and 26 at
ss, 17 and 22 at ff. Runs are `bench/model_noise.py` and `bench/model_supply.py` at each corner
with the SIGNOFF variables set by hand. Jitter is the model's output_phase_noise and
integrate_jitter over 10 kHz to 125 MHz with N = 12, Icp = TRIM x 2 uA / res_scale, the nominal
filter scaled and Kvco from the measured g.

| figure | tt | ss | ff |
|---|---|---|---|
| ring frequency at 0.30 V (GHz) | 3.011 | 2.978 | 3.015 |
| ring current (mA) | 2.09 | 2.15 | 2.21 |
| S, fast | -0.327 | -0.371 | -0.229 |
| g (1/V) | 0.556 | 0.495 | 0.588 |
| kv, kpb, knb (GHz/V) | 15.0, -19.4, 26.9 | 9.7, -14.6, 20.7 | 19.9, -24.0, 34.0 |
| impulse sensitivity rms, mean (rad/fC) | 0.00558, -0.00008 | 0.00588, -0.00004 | 0.00503, -0.00014 |
| lock pulse (ps), duty (%) | 44.2, 1.11 | 59.1, 1.48 | 34.5, 0.86 |
| edge jitter, reference, divider, outbuf, shared (fs) | 194, 197, 88, 86 | 264, 344, 152, 119 | 140, 122, 54, 53 |

Free-running phase noise at 3.0 GHz, tt (dBc/Hz):

| source | 100 kHz | 1 MHz | 10 MHz |
|---|---|---|---|
| ring | -72.1 | -92.6 | -112.7 |
| ring_bias | -56.7 | -80.4 | -101.0 |
| iref_vco | -29.4 | -70.1 | -110.2 |
| vref_reg2 | -48.7 | -85.4 | -124.3 |
| reg2 | -79.1 | -98.6 | -118.7 |
| outbuf_shared | -147.2 | -150.1 | -150.6 |

Random jitter by source, 10 kHz to 125 MHz (fs rms, an estimate):

| source | tt | ss | ff | budget |
|---|---|---|---|---|
| ring | 1056 | 1189 | 944 | 1500 |
| ring_bias | 4084 | 4404 | 3703 | in the ring's 1500 |
| iref_vco | 4747 | 3712 | 5686 | 800 |
| vref_reg2 | 802 | 1020 | 547 | 500 |
| reg2 | 526 | 809 | 271 | |
| pump, pump_bias, reg1 | 286, 186, 5 | 376, 565, 13 | 231, 74, 2 | 1000 |
| filter resistor (model) | 468 | 524 | 391 | 800 |
| reference, divider | 62, 63 | 82, 107 | 47, 41 | 600 |
| outbuf, outbuf_shared | 26, 26 | 44, 36 | 16, 16 | 400 |
| total | 6449 | 6086 | 6894 | 2500 (limit 5000 at tt) |

Supply paths of the first cut at 1 and 10 MHz, and its deterministic jitter for 10 mV pp (paths as
phasors). Like the tables above, this one is superseded for the present ring.

| figure | tt | ss | ff |
|---|---|---|---|
| H_REG2 (dB) | -45.2, -42.6 | -39.3, -38.0 | -45.7, -42.5 |
| S x H_REG2 (dB) | -54.9, -52.3 | -47.9, -46.6 | -58.6, -55.3 |
| REG2 into the ring (MHz/V) | 9.4, 12.8 | 21.2, 24.8 | 6.2, 9.1 |
| band lines into the ring (MHz/V) | 119, 119 | 270, 270 | 58, 58 |
| IREF_VCO line (MHz/V) | 0.88, 0.09 | 0.39, 0.03 | 2.6, 0.26 |
| pump (nA/V) | 0.24, 4.7 | 3.1, 46.9 | 0.03, 1.0 |
| reference, divider, outbuf, shared delay (ps/V) | 25, -56, -82, -13 | 23, -82, -148, -20 | 29, -28, -46, -9 |
| deterministic jitter (ps pp) at worst frequency | 10.5 at 3.3 MHz | 24.6 at 3.2 MHz | 4.8 at 3.7 MHz |
| of it, band lines and REG2 alone (ps pp) | 11.7, 1.2 | 26.5, 2.4 | 5.7, 0.8 |

The CPU time of both functions together (ngspice and Python) was 71 s at tt, 67 s at ss and 71 s
at ff, and 82 s at tt in a second run while the shared machine was busier.

### Detector on VDD_CP

The detector's path comes from bench model through `signoff sim` at the band and TRIM of N = 12,
at commit 79c6fac for tt at 25 C and ff at -40 C and at 663295d for ss at 125 C. 663295d lacks
only the log line of the detector's share, which at ss comes from a second run at 79c6fac that
gave every other figure again.

| figure | tt | ss | ff |
|---|---|---|---|
| VDD_CP (V) | 0.5969 | 0.5947 | 0.5962 |
| lock pulse UP, DN (ps) | 43.90, 44.53 | 58.68, 59.45 | 34.28, 34.79 |
| UP, DN width per volt of VDD_CP (ps/V) | -109.82, -108.93 | -131.80, -132.54 | -88.45, -85.31 |
| pump UP, DN at TRIM (uA) | 47.46, 47.47 at TRIM 23 | 45.83, 45.90 at TRIM 25 | 56.65, 56.62 at TRIM 23 |
| static offset per volt of VDD_CP (ps/V) | +0.87 | -0.95 | +3.17 |
| net lock charge per volt of VDD_CP (fC/V) | -1.210 | -1.023 | -1.098 |
| VDD_CP/VDD at 1, 6.75 and 10 MHz | 0.011, 0.031, 0.032 | 0.063, 0.109, 0.095 | 0.005, 0.020, 0.021 |
| worst frequency of all paths (MHz) | 4.333 | 6.750 | 4.067 |
| detector path there (fs pp) | 0.27 | 0.99 | 0.60 |
| detector path alone, its worst (fs pp) | 0.27 at 4.3 MHz | 1.20 at 3.8 MHz | 0.61 at 4.9 MHz |
| deterministic jitter, all paths (ps pp) | 1.839 | 3.141 | 1.453 |

Both pulses shorten by 85 to 135 ps per volt of VDD_CP, but UP and DN move within 3.2 ps/V of each
other, so the static offset moves by 0.9 to 3.2 ps/V. The shares are for 10 mV pp on VDD.

An earlier run of the bench at commit e283834, with lock pulses at 1 ps, took the low side at
1.1 ps after a stop and the high side at 1 ps. It gave +0.96 ps/V at tt and +3.30 ps/V at ff. Both
sides at 0.7 ps and at 0.5 ps, run by hand on the same decks, gave +1.12 ps/V at tt and +3.14 and
+3.10 ps/V at ff, so the figure holds to about 0.25 ps/V.

## Design findings

- The net lock charge falls by 1.0 to 1.2 fC per volt of VDD_CP, which moves the static offset by
  19 to 26 ps/V, six to thirty times what the pulse widths give. The widths account for under
  0.2 fC/V of it, so most of it is the pump's own response to VDD_CP during the pulses. The pump
  path holds only the part of that response that flows with both switches held on, so the charge
  is printed in the bench log and not added, to avoid counting that current twice. Taken whole,
  it would give about 0.023 ps pp at ss (22.3 ps/V, 0.109 through REG1 and 0.96 through the loop
  at 6.75 MHz), under 1% of the deterministic jitter there.
- In the first cut the band switches' gates sat on VDD, and their ripple moved the ring's
  frequency by 9% per volt at ss, flat from 100 kHz to 200 MHz. A free-running check at ss, the
  band lines stepped by 1% alone, moved the frequency by 0.058% (2.6e8 Hz/V against 2.7e8 Hz/V
  from the AC run). This one path gave 26.5 ps pp at ss against the specification's 12 ps, and it
  also accounted for most of the 0.065% supply step of the vco bench at ss. The switches set the
  leg drain voltage through their on-resistance, and the short legs passed it on. Two inverters
  per band bit on VDD_VCO now drive the switches (ring note), and the noise rework's run at ss
  put this path at zero within the AC run's resolution.
- The NF filter resistor (1 Mohm) and the bias cell's 2.2 Mohm resistor put their thermal noise
  straight on the DAC's gate line, flat to 80 kHz and falling at only 20 dB a decade above it.
  After the loop this leaves about -87 dBc/Hz from 30 kHz to 1 MHz and 4.7 ps rms at tt. A larger
  capacitor (the noise above the pole falls with R C^2) or legs in stronger inversion would lower it.
- The white noise of the DAC legs and the PB and NB diodes is the ring's largest term above the
  loop bandwidth (-101 dBc/Hz at 10 MHz against -113 dBc/Hz from the stages) and gives 4.1 ps at
  tt. More current in the bias network or degenerated legs would lower it.

## Limits of the estimate

- Each source is quasi-static. Noise is taken at held DC points, and the frequency gains come from
  steps of a few periods.
- The ring output is loaded by a wire capacitance only. The band lines in the noise decks are
  ideal, so their drivers add no noise.
- The divider runs at N = 6 and the ring input of outbuf is a ramp with the ring's edge time.
- The detector's widths per volt are taken with REF and FB together, not at the static offset
  where the loop sits, and VDD_CP is held for the whole run rather than moving within it.
- The flicker part of the stage noise depends on the mean impulse sensitivity, which is near zero
  and moved by up to 40% with the settle window of the kick fit. It hardly shows after the loop.

## Failures met on the way

- Kicks spaced by 2.618 periods clustered into eight phases, since the true period made the
  spacing close to 21/8. Spacing by whole periods plus 1/36, from the period of the first run,
  steps the phases evenly whatever the corner.
- Label offsets fitted over the first three periods took in the start-up and left 150 fs of
  residual. They now come from the steady baseline of the first run.
- A single global fit with one step per kick left 7 fs of residual and a mean sensitivity that
  moved with the settle window, because each kick nudges the frequency. Local lines with their own
  slopes fixed it.
- The detector transient sometimes stops with a time step too small exactly at its stop time.
  Every transient is retried with its step ceiling 1.1 and then 0.7 times as large.
- With a 1 ps ceiling the lock pulse stopped there at VDD_CP 3% low at tt and ff, and at REG1's
  output at tt, so those runs were made twice and the detector's two sides had different steps.
  The lock pulse now runs at 1.1 ps, and none of the lock pulses at tt, ss and ff stopped.
- With 0.30 fF on every net the ring's share of the random jitter at tt rose from 1.055 to 89.1 ps
  rms (rj_ps 89.165), while every other source moved by a few percent. The kicks were not at fault.
  Both runs gave an impulse sensitivity of 0.00564 and 0.00565 rad/fC rms, a fit residual of 1.1 and
  1.2 fs and, at 35 of the 36 snapshots, the same stage noise within 0.5%. At the remaining snapshot
  the held DC point had come out on a false root, with the kicked node at -2732 V and a free series
  node at 1285 V. There the node's transfer from the noise input was 0.00025 ohm against 7.8 to 10
  ohm, so its input-referred noise came out 10^8 times too large, and the ring's phase noise at 3.0
  GHz read -34.1 dBc/Hz at 100 kHz against -72.1 dBc/Hz. The run at 0.15 fF had a false root of its
  own (snapshot 7, the kicked node at -1.7e22 V), whose noise read as nothing, so that estimate left
  out 1/36 of the cycle. Newton started the free nodes from zero and reached both false roots
  directly, without the gmin stepping that most snapshots went through. The kicked node and the free
  nodes now start from their levels in the run, and the printed DC point is checked against them.
  Both runs are the model bench at tt, 25 C, commit f9f4f82, the second with `--at cwire=3e-16`.
  After the fix (commit b9a75a1) the same two runs gave:

| wire load | ring (ps rms) | rj_ps | every other source |
|---|---|---|---|
| 0.15 fF | 1.069 (1.055 before) | 3.629 (3.624) | as before, to the digits printed |
| 0.30 fF | 1.076 (89.096 before) | 3.657 (89.165) | as before, to the digits printed |
