Controller
==========

The controller is synthesisable SystemVerilog in ``rtl/``, one module a file, with ``ctrl`` at the
top. It runs from the 250 MHz reference, starts the bias and the ring, calibrates a band and a
pump trim for every N from 6 to 12, relocks on a new N, flags lock and loss of lock, and gates the
output. Yosys reads it with ``read_slang`` and with its own ``read_verilog -sv``, and Icarus 13
compiles it with ``-g2012``. Synthesis gives about 470 flip-flops and 2,400 simple gates.

Design
------

Nearly everything is clocked by the reference. Two small pieces run from FB, and every signal
that crosses between the domains is a Gray code or a level with a two-flop synchroniser:

- a 12-bit Gray counter of FB edges (``ctrl_fb_counter``), which the reference side samples
  through two flops and decodes. Every frequency count is the difference of two samples taken
  64 or 1024 reference cycles apart (``ctrl_frequency_counter``);
- the reference watchdog (``ctrl_watchdog``). The reference side steps a 2-bit Gray counter every
  cycle, and the watchdog samples it through two FB-clocked flops;
- LDW and the watchdog's alarm, each through two reference-clocked flops.

The sequencer (``ctrl_sequencer``) is one state machine with a next-state process. A search
step, a gain count, the trim and the table all belong to it. The lock detector
(``ctrl_lock_detect``) counts LDW, the FB check (``ctrl_fb_check``) watches the synchronised Gray
count, the trim unit (``ctrl_trim``) divides by repeated subtraction, and ``ctrl_registers`` holds
the register port.

BAND, N, FS, EN, PFD_EN, PRE_EN and PRE_SEL are the analog controls. While the reference runs,
they change only after CLK_EN has been low for 2 reference cycles (``GUARD_CYCLES``). Every
sequence of the sequencer keeps this order, and so does a reset. CLK_EN, LOCK, LOL and TRIM clear
as soon as ``rst_n`` falls. A 4-flop chain with no reset of its own delays the reset for the rest:

- the analog controls and the watchdog's arm (``watch``) take their reset values on the third
  reference edge after ``rst_n`` falls;
- the watchdog and the reference's Gray count are reset on the fourth edge, through a reset
  synchroniser clocked by FB, so that PFD_EN is already low when the watchdog's cut clears.

Note that at power-up the analog controls are therefore unknown in simulation for the first 3
reference edges of reset.

A stopped reference is the one exception, since there are no reference cycles to count. The
sequencer is frozen, so the watchdog acts on the outputs itself. Its alarm gates CLK_EN and LOCK
at once and raises LOL if the loop was locked, and 3 FB edges later (``CUT_DELAY``) it gates
PFD_EN, about 12 ns with FB near the reference rate. No other analog control moves while the
reference is stopped, and a reset does not release the cut, because the watchdog's reset waits for
reference edges. Once the reference returns, the sequencer sees the alarm and runs the
loss-of-lock sequence with the 2-cycle guard. The alarm holds until the sequencer has cleared its
own CLK_EN and dropped ``watch``, so CLK_EN cannot rise again when the reference comes back.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 8 8 72

   * - Port
     - Dir
     - Width
     - Function
   * - clk_ref
     - in
     - 1
     - reference, 250 MHz
   * - rst_n
     - in
     - 1
     - reset, active low, asserts at once and is released on the second clk_ref edge
   * - fb
     - in
     - 1
     - divider output, a clock domain of its own
   * - ldw
     - in
     - 1
     - PFD lock window, at 0.7 V logic levels (the level shifter sits ahead of the controller)
   * - addr, wdata, we
     - in
     - 4, 16, 1
     - register port, written on the clk_ref edge with ``we`` high
   * - rdata
     - out
     - 16
     - register addressed on the previous clk_ref edge
   * - band
     - out
     - 5
     - ring band
   * - trim
     - out
     - 5
     - pump current, TRIM x 2 uA
   * - n
     - out
     - 4
     - divider modulus, 6 to 12
   * - fs
     - out
     - 1
     - fast settle of the bias low-passes
   * - en
     - out
     - 1
     - bias and regulator enable
   * - pfd_en
     - out
     - 1
     - PFD enable, low holds VCTRL
   * - pre_en, pre_sel
     - out
     - 1, 2
     - VCTRL preset and its level: 0 is 0.30 V, 1 is 0.20 V, 2 is 0.40 V
   * - clk_en
     - out
     - 1
     - output enable to outbuf, high only with LOCK
   * - lock
     - out
     - 1
     - lock flag
   * - lol
     - out
     - 1
     - loss of lock, sticky

Register map
------------

Reads of an unknown address return 0. A write to an unknown or read-only address, or a write of
N outside 6 to 12, changes nothing and sets ERR.

.. list-table::
   :header-rows: 1
   :widths: 10 12 10 12 56

   * - Address
     - Name
     - Access
     - Reset
     - Bits
   * - 0x0
     - N
     - read, write
     - 12
     - [3:0] N. A valid write relocks at the new N. During start-up, calibration or a relock
       search the write is held pending and applied when that ends. A read returns the last valid
       write.
   * - 0x1
     - COMMAND
     - write
     - 0
     - [0] writing 1 recalibrates: FS, start-up and calibration again, then a relock at N.
       Held pending like N. Reads 0.
   * - 0x2
     - STATUS
     - read, write one to clear
     - 0
     - [0] LOCK, [1] LOL (sticky, cleared by writing 1), [2] CAL_FAIL, [3] ERR (sticky, cleared by
       writing 1), [4] CAL_DONE, [5] BUSY (start-up or calibration), [6] PENDING (a write of N or
       COMMAND waits). A new event in the cycle of the clearing write wins.
   * - 0x3
     - BAND
     - read
     - 16
     - [4:0] BAND now
   * - 0x4
     - TRIM
     - read
     - 21
     - [4:0] TRIM now
   * - 0x8 to 0xE
     - TABLE
     - read
     - 0
     - one entry for each N from 6 (0x8) to 12 (0xE): [4:0] BAND, [9:5] TRIM, [10] valid

Sequences
---------

**Start-up.** After reset, EN rises with FS high, the preset at 0.30 V, BAND 16 and N 12. The
controller repeats 64-cycle counts of FB. FS stays high until two counts in a row lie between 17
and 106 (0.8 to 5.0 GHz at N = 12) and agree within one count, so a stopped ring, which reads 0,
never passes. FS then falls, and the controller waits 1325 cycles (5.3 us, five time constants of
a 150 kHz low-pass, parameter ``SETTLE_WAIT``). It then repeats 1024-cycle counts until two in a
row agree within one count. Each of the two phases sets CAL_FAIL after 16384 cycles without
agreement.

**Calibration.** For each N from 6 to 12 the controller sets N and runs the band search at
0.30 V. Each step sets a band, waits 4 cycles and counts 64 cycles, and the target is 64 FB edges.
Five binary steps keep the highest band whose count is at most 64. A sixth count goes to
whichever of the kept band and the band above it the fifth step did not count, and the nearer of
the two is kept. The search finds no band when the kept band is 31 and its count lies below 62,
or when it is 0 and its count lies above 66. This tolerance (``END_TOLERANCE``, 1/32 of the
target, as in the model) keeps an end band that is at most 4.7% off, so that it still locks
between about 0.21 and 0.39 V at the tt table's gain of 0.54 per V. The preset then goes to
0.20 V and to 0.40 V, each for 4 cycles and a 1024-cycle count (c_low, c_high). With
d = c_high - c_low in FB edges, the trim rule is applied to the counts of the output clock, which
are N times larger:

    TRIM = (2 x 2560 x N + N x d) / (2 x N x d), rounded down, then held to 1..31

This is the model's ``trim_rule(N, N x c_low, N x c_high)`` exactly, and it gives 2560 / d rounded
half up. The quotient comes from at most 33 subtractions. A search that finds no band, or d <= 0,
sets CAL_FAIL. The output then stays gated, with the PFD off and the preset on, until a
recalibration or a reset.

**Relock.** After calibration, after a valid write of N and after a loss of lock, the controller
sets N, turns the preset on at 0.30 V and the PFD off, and runs the same search at N. It loads TRIM
from the table, releases the preset and enables the PFD in one cycle. LOCK rises after 64
consecutive cycles of LDW, and CLK_EN 2 cycles later. A relock that is asked for while locked first
clears LOCK and CLK_EN, waits 2 cycles and does not set LOL.

**Loss of lock.** While locked, any of these clears LOCK and CLK_EN and sets LOL:

- LDW low in 4 of the last 16 cycles;
- the FB Gray count unchanged for 4 reference cycles (a stopped ring or divider);
- 4 FB edges without a reference step seen by the watchdog (a stopped reference).

PFD_EN falls 2 cycles later, so VCTRL holds. With the reference stopped the watchdog gates
PFD_EN 3 FB edges after its alarm instead. A stopped FB or reference during acquisition restarts
the relock in the same way without setting LOL. The controller waits until the watchdog's alarm
has cleared and FB has moved for 16 cycles without a stall, and then relocks. The watchdog and the
FB check are armed during acquisition and lock, where FB runs near the reference. During
calibration FB can run at 2.5 times the reference, so the watchdog would not be reliable there,
and a reference that stops during calibration is not seen. A recalibration repeats it.

**Reset.** CLK_EN falls with ``rst_n``. The analog controls take their reset values on the third
reference edge (BAND 16, N 12, FS high, EN low, PFD_EN low, preset on at 0.30 V). A reset while
the reference is stopped moves no analog control. PFD_EN stays cut, so VCTRL holds, and the
analog controls take their reset values on the third reference edge after the reference comes
back.

Logic bench
-----------

``python3 bench/logic.py`` runs the whole bench with no corners and prints a line for each case,
``cases`` and ``failures``. It exits non-zero when Icarus or cocotb cannot run or a case is missing
from the results. The cocotb cases (``tests/logic/controller_cases.py``, cocotb 2.1 and Icarus 13)
close the controller around the model's cycle-step mode. At each reference period the bench gives
the model the controller's outputs, steps it once, and plays its FB edges and LDW into the
controller one period later. A monitor in every case checks these rules:

- an analog control moves on a reference edge only after CLK_EN has been low for 8 ns (2
  reference periods);
- between reference edges only the watchdog's cut moves one, PFD_EN falling on exactly the third
  FB edge after the watchdog's alarm rose (read inside the controller), and PFD_EN is low by that
  edge unless the alarm has cleared;
- CLK_EN is never high without LOCK, and no output is unknown.

The band table is ``tests/cases/bands_tt.csv``, fitted to the vco bench at tt 25 C. The
LDW windows of both signs are ``tests/cases/ldw_window.csv``, from the pfd block bench at each
corner and temperature. ``tests/logic/ctrl_reset_tb.sv`` is the reset test in Icarus.
``tests/test_trim_rtl.py`` runs the trim block in Icarus against the model's rule for every N and
every band of the table, and ``tests/logic/test_checks.py`` tests the bench's own rules.

The band sweep case runs a cold start on the tt band table scaled as in the model's lock sweep,
at 20 of its 85 scales (every fifth from 0.83, the top one at 1.25, and 1.240 and 1.245). At each
point it logs the controller's search counts and gain counts and checks every entry:

- valid in the controller and in the model's ``calibrate`` on the same table;
- BAND equal to the model's ``search_band`` fed the controller's own counts in its own order,
  which must ask for the same bands;
- TRIM equal to ``trim_rule`` on the controller's gain counts;
- the band's lock VCTRL within 0.21 to 0.39 V;
- BAND within one of the model's calibration, and TRIM within one where the bands are equal. The
  two runs count with FB in different phases, so a count can differ by one and move a tie or a
  rounding.

``make bandsweep`` runs the same case at all 85 scales (``bench/logic.py --band-sweep``, about
4 CPU minutes) and writes the table to ``build/band_sweep/band_sweep.csv``.

Results
-------

All figures come from one run of the logic bench on commit 6dc3ff7, no corners, tt band table
(``signoff sim signoff/dalrail.toml logic --out build/logic``). It took 98.6 s of CPU (98.1 s user,
0.5 s system) on one core of a shared machine, 52 s of it in the band sweep case. Every case passed
(cases = 16, failures = 0).

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Case
     - Result
   * - cold start and calibration
     - LOCK at N = 12 after 21,680 cycles (86.7 us), no CLK_EN before it. Every entry valid, TRIM
       equal to the trim rule on the controller's counts, counts within 2 of the band table:
       BAND 3, 6, 8, 11, 14, 17, 20 and TRIM 23, 23, 24, 23, 24, 24, 24 for N = 6 to 12. The bands
       equal the model's ``calibrate``.
   * - no band reaches (ring 1.5 times fast)
     - CAL_FAIL at N = 6, CLK_EN never high, PFD off
   * - falling gain (g = -0.54 per V)
     - CAL_FAIL at N = 6, CLK_EN never high
   * - dead ring
     - CAL_FAIL after 16384 cycles, FS held, BAND never moved
   * - slow start (ring from 4 us, 5% bias error decaying in 3 us)
     - FS fell 182 cycles after the ring started, calibration began 4,472 cycles after FS, every
       entry valid
   * - relock 6 to 12 and back
     - 2.056 us for 6 to 12 (the model's ``relock_time`` gives 2.204 us), 2.312 us for 12 to 6;
       LOL stays clear
   * - reference stopped while locked
     - LOL after 7 FB edges, CLK_EN, LOCK and PFD_EN low, PFD_EN cut on the third FB edge after
       the alarm, relock after the reference returned, LOL sticky and cleared by writing 1. VCTRL
       fell from 321 to 246 mV, because the PFD holds DN while FB edges arrive without a
       reference edge, until the watchdog cuts PFD_EN.
   * - FB stopped while locked
     - LOCK fell 8 cycles after the last FB edge, relock after FB returned
   * - bad register writes (N = 5, 13, 0x106, addresses 0x5, 0xF, 0x3)
     - ERR set by each, cleared by writing 1, no register or output moved
   * - write during calibration, recalibration while locked
     - N went 8, 9, 10, 11, 12 and then 9, the write of 9 held pending; the recalibration
       restarted FS and a write of 11 during it was applied afterwards
   * - LDW at the window's edge, 7 windows, both signs
     - LOCK followed the LDW rule on every cycle. Each window held lock through 13 to 28 LDW
       lows, lost it once as the error passed the edge, and did not lock again.
   * - reset while locked
     - CLK_EN fell with ``rst_n``, the analog controls moved 8 ns or more later
   * - reset with the reference stopped, after the cut
     - No analog control moved through 20 cycles of reset and 20 after its release, PFD_EN low
       throughout, VCTRL 246.0 mV before and 246.1 mV after. When the reference returned, the
       analog controls took their reset values on its third edge and the start-up began.
   * - band sweep, 20 scales from 0.83 to 1.25
     - 140 entries, every one valid, each BAND equal to the model's rule on the controller's
       counts and each TRIM to the trim rule. BAND equal to the model's calibration in 128 and
       TRIM in 112, the rest within one. Lock VCTRL 0.244 to 0.388 V. Band 0 is kept at N = 6
       from 1.18 up, and at 1.25 it counts 65.
   * - end bands at the tolerance
     - Band 0 at N = 6 kept at 1.265 (count 65) and refused at 1.305 (67, CAL_FAIL). Band 31 at
       N = 12 kept at 0.765 (63) and refused at 0.745 (61, CAL_FAIL). Every decision equals the
       model's rule on the same counts.
   * - reset test in Icarus
     - CLK_EN, LOCK, LOL, TRIM and RDATA known from the first picosecond of reset, every output
       known from the third edge on and after release, with FB running and stopped, and through a
       reset with the reference stopped (173,800 checks, none failed)

The full band sweep (``make bandsweep`` on commit 6dc3ff7, 233.8 CPU s) gave 595 entries at
85 scales, every one valid and within the checks above. BAND equals the model's calibration in
543 entries and TRIM in 468, both in 464, and the rest differ by one in BAND or TRIM (by two in
TRIM in 2 entries, each with the other band). Lock VCTRL is 0.243 to 0.388 V at N = 6 and 0.274
to 0.339 V at N = 12.

We also ran the three new cases alone on the RTL of commit 2e65ed0, the one before the fixes,
with the bench of 6dc3ff7 (66 CPU s). All three failed. In the reset case PFD_EN rose as ``rst_n``
fell, and VCTRL fell from 245.9 to 39.2 mV in the 40 cycles. The sweep ended in CAL_FAIL at N = 6
at 1.25, and the end-band case at 1.265 and 0.765. With ``CUT_DELAY`` set to 2 or to 4 in a copy
of the RTL, the monitor failed the reference-stop case. These runs were made once and are not part
of the bench.

Layout
------

The controller goes through the kit's stock OpenROAD flow (ORFS at ``$FLOW_HOME``, platform asap7).
``python3 bench/flow.py`` runs ``make -C $FLOW_HOME DESIGN_CONFIG=flow/config.mk
WORK_HOME=<run folder>/orfs`` in a run folder of its own (``$SIGNOFF_DIR/flow``, or ``build/flow``
outside signoff), so nothing is written into the installed flow. It then loads the routed database
with the flow's extracted SPEF and ``flow/ctrl.sdc`` through the flow's ``make run``
(``flow/timing.tcl``) and reports the worst setup and hold slack at each corner, the cells and
their area. The route's violation count is the last pass of the detailed router, and it must agree
with the router's DRC report. The script exits non-zero and prints no figure when the flow stops,
a result or report is missing, or a line cannot be parsed. ``tests/test_flow.py`` tests its
parsing. The bench ``flow`` in ``signoff/dalrail.toml`` runs it with no corners. It uses one
thread unless ``FLOW_CORES`` says otherwise.

The flow's own ``make lvs`` fails as installed, because the asap7 platform names no CDL netlist of
its cells, so it is not used and the layout has no LVS.

Floorplan
~~~~~~~~~

- Yosys reads every file of ``rtl/`` with ``read_slang`` and maps to the slow libraries
  (``CORNER = WC``). Placement, the clock tree and repair see the slow (SS, 0.63 V, 100 C) and
  fast (FF, 0.77 V) RVT libraries together (``CORNERS = slow fast``), with 20 ps of hold margin
  and 10 ps of setup margin.
- The core is square, at 25% utilisation with a 2 um margin and a placement density of 0.40. The
  low utilisation keeps the router's first passes short (flow note).
- The register port, LOCK, LOL and ``rst_n`` are placed on the left edge, toward the host. The
  clocks, LDW and the analog controls are placed on the right edge, toward the PLL's blocks.

Constraints
~~~~~~~~~~~

``flow/ctrl.sdc`` is in ps and fF, the units of the ASAP7 libraries. Both clocks have 25 ps of
setup and 10 ps of hold uncertainty. Cell and net delays are derated by 0.95 early and 1.05 late.
Every input is driven by a BUFx2.

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - Clock
     - Period
     - Reason
   * - clk_ref
     - 4000 ps
     - the 250 MHz reference
   * - fb
     - 1000 ps
     - the ring's top (4.96 GHz at ff, band 31, VCTRL 0.45 V) over N = 6 is 827 MHz. VCTRL can
       reach REG1's 0.60 V, about 9% more at 0.6 per volt, so FB is timed at 1 GHz

.. list-table::
   :header-rows: 1
   :widths: 34 16 14 12 24

   * - Ports
     - Budget against
     - Max
     - Min
     - Load
   * - addr, wdata, we (in)
     - clk_ref
     - 1600 ps
     - 60 ps
     - 
   * - rdata, lock, lol (out)
     - clk_ref
     - 1600 ps
     - 0
     - 3 fF
   * - band, trim, n, fs, en, pfd_en, pre_en, pre_sel, clk_en (out)
     - clk_ref
     - 1000 ps
     - 0
     - 6 fF
   * - ldw, rst_n (in, asynchronous)
     - max delay
     - 1000 ps
     - no hold check
     - 

The host's registers run on the reference, so it keeps 40% of the period on either side of the
register port. The analog controls have no capture clock, and a quarter of the period is kept for
their wires and the input stages of the blocks. The exceptions are:

- every path between clk_ref and fb is bounded by 1000 ps of data delay, with clock latency
  ignored and no hold check. These are the Gray counts and levels into two-flop synchronisers, and
  one FB period keeps a Gray count's bits within one step at the first stage;
- the watchdog's alarm and cut gate CLK_EN, LOCK, LOL and PFD_EN directly, so the paths from fb to
  those ports get 2000 ps, the port's own budget plus one FB period;
- LDW and ``rst_n`` get the 1000 ps bound and no hold check, as each enters a synchroniser.

Results
~~~~~~~

All figures come from one run on commit b4b23c3, ``signoff sim signoff/dalrail.toml flow --out
build/flow_run``, timed on the routed design with its extracted parasitics and the derates. It took
706 CPU s (661 user, 44 system, ``/usr/bin/time -v``) and 11.7 minutes on one thread beside other
work on the machine. Detailed routing took 521 CPU s of it.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Slow
     - Fast
     - Worst
   * - setup slack
     - 0.1572 ns
     - 0.2899 ns
     - 0.1572 ns
   * - hold slack
     - 0.0514 ns
     - 0.0189 ns
     - 0.0189 ns

- Routing violations: 0 (795, 46 and 16 after the router's first three passes).
- Cells: 4069 with an area of 500.7 um2, well taps and fillers left out. These include 471
  flip-flops, 475 tie cells (470 on the unused set pins of the flip-flops with an asynchronous
  reset, 5 on the constant bits of rdata), 221 timing-repair buffers and 44 clock buffers.
- Die: 46.9 um by 46.9 um.
- The worst setup path runs from the watchdog's alarm to LOCK within its 400 ps (2000 ps less the
  port's 1600 ps).

``doc/controller_layout.png`` shows the metals of the routed GDS of this run. It is rendered by
``$PYTHON_EXE doc/layout.py build/flow_run/spec/flow/tt/flow/orfs/results/asap7/ctrl/base/6_final.gds``.

The layout fault (``tests/faults/flow_fb_period_in_ns.patch``) writes FB's period in ns in the
ps SDC, so the FB domain is timed at 1 ps. On a copy of commit b4b23c3 with the patch applied,
``python3 bench/flow.py`` ran through and gave a setup slack of -0.7293 ns (slow) and -0.3501 ns
(fast), so the row of setup slack fails, with hold slack 0.0168 ns and no routing violation. It
took 767 CPU s (720 user, 47 system), so the flow and its fault cost about 24.5 CPU minutes of a
CI run together.

Not run: LVS, the kit's KLayout DRC deck on the GDS, a simulation of the routed netlist, timing at
the typical corner, and signoff's own timing checks, which apply to a configuration of kind block
and not to this one. The fault was run by hand on a copy as above, not through signoff's faults
check, which reruns every fault.

Design failures
---------------

- Icarus 13 does not take ``inside`` or a conditional expression between enum values, so the
  sequencer uses a case statement and if/else.
- Yosys's own Verilog front end does not take ``return`` in a function. The Gray decoder became a
  generate loop of reduction XORs, and the count agreement a pair of wires.
- The first bench waited for LOCK right after a write of N and found the old lock still high.
  Every relock in the bench now waits for LOCK to fall first.
- A reset while the reference was stopped cleared the watchdog at once, because its reset came
  from ``rst_n`` through an FB-clocked synchroniser, which needs no reference edge. PFD_EN went
  back to the sequencer's high and the PFD pumped VCTRL down. The watchdog and the reference's
  Gray count are now reset from a fourth flop of the delayed reset, and ``watch`` with the analog
  controls, so the cut holds until the reference is back and PFD_EN is low.
- The band search declared no band when band 0 counted one above the target at 0.30 V, although
  it would have locked near 0.29 V. An end band is now kept within 2 counts of the target.
