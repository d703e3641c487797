# Supply rejection

## Design

The sweep sets the loop's deterministic jitter and spur for a 10 mV pp sine on VDD with the
regulators in against the same loop with them modelled out. Both curves come from the model at
ss 125 C and N = 12. The generated supply-rejection document holds the figures, the runs and the
exact construction of the modelled-out case, and this note covers the method and what went wrong.

- `bench/supply_sweep.py` is a command bench of bench/blocks.toml (`make rejection`). It repeats
  the model bench's characterisation (filter, pump, preset, bands, TRIM table) and its supply
  paths at the band and TRIM of N = 12, and adds one AC deck of the pump with a source on VDD_CP
  in place of REG1. dalrail/rejection.py holds the rail arithmetic, the spur and the sweep.
- `bench/tone_loop.py` runs the whole transistor loop as the loop bench does, with the
  controller's RTL and the tone on VDD and the bench supply from the start (`make
  rejection_loop`, benches tone_2m5, tone_10m and tone_50m). It measures the tone's phasor on
  the CLKOUT edges with measure.tone_fit.
- `doc/supply_rejection.py` writes the document and the plot from the run folders.

With the regulators in, the model's figure is the model bench's. The sweep's worst, 3.624 ps pp
at 4.07 MHz (commit 891cbef, build/rejection_ss, 198 CPU s), is the model bench's dj_pp_ps at ss
to the digits printed (commit ec29aa7, build/model_ss), which checks that the sweep repeats the
bench.

Modelled out, each rail is tied to VDD through the supply's own impedance into the regulator's
output capacitor. Every bench drives VDD from an ideal source, so the rails follow VDD one for one.
The ring's response per volt of VDD_VCO is REG2's path over H_REG2 from the same AC run, which is
exact there because the held ring sees VDD only through its rail. The pump's response splits into
a share through VDD_CP and a share through its bias cell on VDD. Put back together through H_REG1
the two shares give the regulated pump path within 0.02%, and driven together they give their sum
within 0.0001%, so the split is linear and complete.

## Tone runs

The window starts 16 reference cycles after the cycle-step model's count for a judged lock (94
cycles at ss) and holds 2, 5 and 10 periods of the 2.5, 10 and 50 MHz tones. Every tone period is
a whole number of reference periods, so the reference's own pattern falls out of the fit. The fit
takes a quadratic in the edge count with the tone, and the method's error adds the fit's standard
error to the amplitude's change with a cubic. Every window was settled by the loop bench's test
with the tone's period fitted, with LOCK and CLK_EN high and LOL low.

## Design failures

- A continued piece of a lock run starts its sources at its own time zero, so a sine on VDD would
  restart its phase at every join. The loop deck's tone now takes a starting phase, and each piece
  starts the sine at 360 f t0 degrees. Without the phase the tone's fit would see a jump at every
  chunk, 128 ns apart.
- The first sweep (commit dfd902c) put the transistor points far from the model's regulators-in
  figures: 3.57 against 2.84 ps pp at 2.5 MHz, 2.86 against 3.01 at 10 MHz and 1.26 against 1.85
  at 50 MHz, with a fit error of 0.01 to 0.02 ps. The cause was in the model bench's supply
  characterisation, which read each node of its edge path runs at the mid level of its whole wave.
  After the 3% VDD step that is the mid level of the stepped swing. CLKOUT rises in 87 ps (10 to
  90%) into the spine stage, so the edge before the step was read 1.1 ps late and the output
  buffer's delay change came out at -148 ps/V, against -87 ps/V at half the moving VDD. That path
  partly cancelled the ring through REG2 below the bandwidth and added to the output above it. The
  bench now reads every edge at half of its own rail at that instant (model bench note, design
  failures). The model gives 3.51, 2.98 and 1.18 ps pp at the three tones, 1.5% below, 4.1% above
  and 6.4% below the transistors, and its worst is 3.62 ps pp at 4.07 MHz in place of 3.14 ps pp
  at 6.75 MHz (commit 891cbef, build/rejection_ss).
- The agreement is still outside the fit's error at every tone: +0.055, -0.117 and +0.080 ps
  (transistors less model) against 0.020, 0.009 and 0.010 ps. The phases agree within 5 degrees.
  The cause of what remains was not found. The model's paths are quasi-static (edge delays from a
  step, the ring held at a DC point with REG2 loaded by a current sink), and none of these was
  tried on its own against the transistors. The path runs also hold the spine stage's supply,
  which moves with VDD in the tone runs.
- The spur 20 log10(beta/2) is the small-index form of J1(beta)/J0(beta). It reads 1 dB low near
  -7 dBc and 6 dB low at the modelled-out peak (-0.6 dBc, beta 1.86), so the modelled-out spurs
  near their worst are lower bounds, and the document says so.
