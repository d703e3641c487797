# Phase-domain model

## Design

The model (dalrail/model.py) is one module with two views of the same loop. The continuous view
gives bandwidth, phase margin, phase noise and deterministic jitter. The cycle-step view advances
one reference period at a time and carries the controller's inputs, so band search, calibration,
relock and the logic bench run on it.

The continuous open loop is

    G(f) = Icp/(2 pi) x Z(f) x 2 pi Kvco/(j 2 pi f) / N x exp(-j 2 pi f/(2 f_ref))
    Z(f) = (R + 1/(sC1)) in parallel with 1/(sC2)

with Kvco the output frequency's gain in Hz/V (g x F_out). The closed loop is H = G/(1 + G). The
bandwidth is the highest frequency at which abs(H) falls through 1/sqrt(2). The phase margin is
taken at abs(G) = 1 as the phase of sZ (always within 90 degrees) less the delay's phase, so it
never wraps.

## Cycle-step mode

Each step() starts at a REF edge and ends just before the next. The filter has two states, VCTRL
on C2 and VZ on C1. With the pump off it has a charge mode (rate 0) and a difference mode with
time constant R C1 C2/(C1 + C2), 5.7 ns at nominal. With the preset on, VCTRL is driven through the
preset's output resistance (`preset_ohm`, 1 kohm unless given) and both states relax to the
preset level, VZ in about (R + preset_ohm) C1. The model bench passes the resistance that it
measures on the preset cell at the corner. Both modes are integrated in closed form from their
eigenvectors, so a step costs a few exponentials.

The pump's pulse is short against the period, so its charge Icp x error goes onto C2 as an impulse
at the later edge of the compared pair. The static charge Icp x static_offset_s is added at every
comparison, so the loop settles where the error is -static_offset_s. VCTRL is clamped to 0 to
0.60 V (VDD_CP).

The PFD is tri-state. A REF edge completes a pending DN, otherwise it starts UP. An FB edge
completes a pending UP, otherwise it starts DN. When the same input comes again while its pulse is
still on, the charge so far (at most one period) is delivered and the pulse goes on from that
edge. This gives the full pump current during frequency acquisition and keeps every comparison
within one reference period. LDW is updated only by a completed comparison, so it holds when REF
or FB stops, as the flip-flop does.

The ring's frequency over an interval is the band's straight piece at the interval's mean VCTRL,
times 1 + settle_error x exp(-(t - settle_start_s)/settle_tau_s). The ring's phase is the integral
of that sum of exponentials, and each FB edge is found by Newton's method on it, kept bracketed.
The divider takes a new N at the next FB edge, as it loads its modulus at the terminal count. A
stopped ring, or a time before ring_start_s, advances no phase.

The band table is piecewise linear in VCTRL through each band's measured points and extrapolated
beyond them. A band with fewer than two measured points is filled, at every VCTRL column, in
log(frequency) against log(10 + BAND) from the nearest measured bands.

## Controller rules

The search is a binary search that keeps the highest band whose 64-cycle count is at most 64. The
fifth trial counts band b4 + 1, where b4 is the result after four bits, so one more count of the
other member of the pair (band, band + 1) completes it. The nearer count is kept, the lower band
on a tie. The search fails only at the ends of the range, when band 31 counts below 62 or band 0
counts above 66 (END_TOLERANCE, 1/32 of the target), which also catches a stopped ring. Every
search takes six counts of SETTLE_CYCLES + SEARCH_CYCLES.

Calibration repeats the search for N = 6 to 12 with the preset at 0.30 V, then counts 1024 cycles at
0.20 and at 0.40 V, each after SETTLE_CYCLES. The trim rule takes counts of the output clock, so
the FB counts are multiplied by N before it, as the controller does. Relock starts in lock at
the old N, waits GUARD_CYCLES after the write, searches at the new N, loads TRIM from the table,
releases the preset and enables the PFD in one cycle, and ends when LDW has held for LOCK_CYCLES.
It returns infinity when the search or the table entry is invalid, or when no lock comes within
16384 cycles.

## Noise and jitter

Every random jitter and phase noise figure is an estimate from simulated sensitivities and device
noise (ESTIMATE_NOTE). Sources add as uncorrelated densities. Each kind reaches the output phase
as follows:

| kind | unit | to output phase |
|---|---|---|
| vco | rad^2/Hz | abs(1 - H)^2 |
| current | A^2/Hz into VCTRL | abs(Z 2 pi Kvco/(j 2 pi f)/(1 + G))^2 |
| input | s^2/Hz at the PFD | abs(H)^2 (2 pi F_out)^2 |
| output | s^2/Hz after the loop | (2 pi F_out)^2 |

The filter resistor is added by the model. Its 4kTR sits in series with C1, which is a current
e_n/(R + 1/(sC1)) into VCTRL. Jitter integrates the output density from 10 kHz to 125 MHz, each
interval taken as a straight line in log-log.

For deterministic jitter, each supply path gives an output edge displacement per volt. A ring path
gives -T/(j f (1 + G))/(2 pi F_out), a pump path gives the current through the closed loop, a
reference path (kinds input and ref) follows by H, a divider path moves the output by -H, and an
output path is unshaped. Complex transfers add as phasors, real ones by magnitude on top, and the
result says which. Peak-to-peak is twice the peak for a sine of amplitude_pp/2.

REG1 passes part of a VDD tone to VDD_CP, which moves the detector's lock pulses as well as the
pump's current. The charge I_up dw_up - I_dn dw_dn lands on VCTRL at every comparison, and the
loop takes it back at the mean pump current, so the static offset (FB - REF) moves by

    dt_s/dV_CP = -(I_up dw_up/dV_CP - I_dn dw_dn/dV_CP) / ((I_up + I_dn)/2)

and a wider UP pulse settles FB earlier (detector_offset_per_volt). detector_path multiplies this
by REG1's complex transfer from VDD to VDD_CP and hands it over as a delay of REF (kind input), so
it adds as a phasor to the pump's current path from the same VDD_CP.

With the model bench's figures the path stays under 1.2 fs pp at every corner (see the noise and
supply note for the runs).

## Results

The figures below come from the model alone, with the nominal values (Icp = 21 x 2 uA, 6 kohm,
22 pF, 1 pF, g = 0.6 per V at 3 GHz, N = 12) and a synthetic band table (band b at 0.30 V gives
(10 + b) x 100 MHz, g = 0.6 per V). No bench parameters went in.

| figure | result |
|---|---|
| bandwidth, with C2 and the delay | 9.21 MHz |
| crossover | 5.76 MHz |
| phase margin, with C2 and the delay | 62.3 deg |
| bandwidth and phase margin without the delay | 8.39 MHz, 66.4 deg |
| loop gain 0.72 and 1.36 times nominal | 6.49 MHz and 13.0 MHz, 62.4 and 60.1 deg |
| calibration, N = 6 to 12 | TRIM 21 or 22, band nearest at 0.30 V |
| relock N 6 to 12 | 2.22 us |
| cycle step, locked, preset, bias settling | 10, 9, 14 us of CPU a step |

The cycle-step response to a phase step leads the continuous loop's. At nominal the two differ by
up to 11% of the step against the continuous loop with the delay, and by 5% without it. At 2 MHz
of bandwidth they agree within 3%. The half-period delay is therefore a conservative stand-in for
the pump's sampling, worth about 4 degrees of margin at nominal.

## Design failures

- The trim rule TRIM = 2560 n/d is derived for counts near n x 1024, which are counts of the
  output clock. The first calibration passed the FB counts, which sit near 1024 for every N, so d
  was about 123 at g = 0.6 per V and every N got TRIM 31. That is 1.48 times the nominal loop
  gain and 14.2 MHz of bandwidth, above the 14 MHz limit. Calibration now multiplies the FB
  counts by N before the rule, as the controller does, and gets TRIM 21 or 22 on the synthetic
  table.
- The lock sweep of the unit frequency failed at N = 6 with the tt band table scaled by 1.240
  and 1.245. Band 0 then counts 65 against 64 at the preset, and the search declared no band
  (CAL_FAIL) although band 0 would lock near 0.29 V. The cause was the rule that band 0 must
  count at most the target at 0.30 V, and band 31 at least the target. An end band is now kept
  within 2 counts of the target, which bounds its lock VCTRL to about 0.21 to 0.39 V at 0.54 per V,
  and the controller takes the same rule. Every point of the sweep passes (controller note, band
  sweep).

## Known simplifications

- The continuous view is linear and time-invariant, with no noise folding by the sampling PFD and
  no reference spur.
- The pump's current does not fall near the rails, leakage is ignored while VCTRL holds, and the
  PFD has no reset-delay dead time beyond what static_offset_s carries.
- The pump's supply path enters VCTRL as a current without the half-period delay that H carries,
  while the detector's path goes through H. Both are charges at the same comparison, so at 6.75 MHz
  the phase between them is off by 4.9 degrees.
- The band's straight piece is chosen once an interval, at the interval's mean VCTRL, so a
  breakpoint crossed within one period is not followed.
- The preset is a fixed resistance to an exact level. The cell's level error (up to -5.7 mV at
  125 C) and the slewing of its output at the start of a large step are not modelled.
