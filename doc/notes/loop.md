# Whole loop

## Method

We closed the loop first on behavioural blocks in ngspice: an oscillator that integrates its excess
phase, a counting divider (XSPICE d_fdiv) and a tri-state PFD with a 60 ps reset delay driving an
ideal pump. These are kept under bench/behavioural. They fixed the deck, the lock measurement and
the run length before any transistor existed, and the loop bench still uses them to choose the
length of each transistor run from the band's measured frequency and gain.

The loop bench then finds its band and trim at its corner by short runs of bias, REG2, ring, outbuf
and divider (a binary search at 0.30 V, the neighbouring band, and the gain from 0.20 and 0.40 V),
with no code typed per corner. A free run with the PFD disabled finds the divider's phase, and the
lock run places the first compared reference edge 100 ps ahead of an FB edge, from VCTRL and VZ
preset to 0.30 V.

## Design failures

- The whole deck's operating point did not converge. The TSPC divider's dynamic nodes float at DC,
  and the operating point diverged to NaN in every node. The loop bench now holds the divider's
  internal nodes at zero for the operating point (.ic, released at the start of the transient).
  Any state is a legal divider state, so the first few cycles sort it out.
- At band 0 the operating point of bias, REG2, ring and outbuf also diverged. A first guess for
  VDD_VCO (0.55 V) and VREF (0.40 V) as .nodeset fixed it at every band tried.
- The ring sits at its balanced DC point after the operating point and starts only from numerical
  noise, several nanoseconds late. Two ring stage nodes are set apart by .ic.
- The behavioural loop's offsets jumped by exactly the 4 ps time step, because XSPICE bridges add up
  to one step of jitter. The behavioural runs use a 1 ps step.

## Cost

Bench loop at tt: 7.3 ms of CPU a time point for the whole transistor loop with a 2 ps step (a
4 ns slice, 2027 points in 14.9 s), and about 2 s of CPU a simulated nanosecond with the 4 ps step
that the bench uses. In one whole sign-off run the loop bench took 672 CPU seconds at tt (250 ns
lock run) and 995 at ss (439 ns), band search and free run included. That run's spec check took
40 minutes of wall time on 8 cores, set by the vco bench (12 to 27 minutes a run) more than by the
loop.

## Time step at ff and -40 C

Band runs at ff and -40 C stopped with "timestep too small" at one time point, each time naming the
bias cell's EN inverter output or a logic line. One ran clean with gmin raised from 1e-12 to
1e-10 S (at most 70 pA at 0.7 V on any node), another only with a 2 ps step. The loop bench runs a
deck that stops so once more with the larger gmin, then with a 2 ps and a 1 ps step, and says so in
its log. The cause inside the compiled model was not found.

## Whole loop at ff and -40 C

The whole-loop deck at ff and -40 C still stops. Its operating point fails outright, and with
`rshunt=1e9` it converges but the transient stops at 73 ps with the 4 ps step, again naming the
bias cell's EN inverter. Neither the larger gmin nor a 1 ps step rescues it. In a 1.5 ns slice of
the free run (bench loop, ff), `rshunt=1e10` with a 3 ps step ran clean, and so did `rshunt=1e9`
or `1e10` with a 2 ps step. The loop bench does not use a shunt yet, because every node would then
leak to ground through 10 Gohm and that has not been checked against the bias cell's
high-impedance nodes, so the ff loop stays open in the pending list.

In the same deck, removing any one of three bias devices that EN's inverter drives (the start-up
pull-up, the start-up off switch, or the core sink's off switch) made the run go through. These
devices are off or idle in normal operation, which points at the compiled model's behaviour near
zero gate bias at -40 C rather than at the circuit.
