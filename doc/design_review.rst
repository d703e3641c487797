Design review
=============

The plan was reviewed twice before design work, by reviewers who had no part in it and who were
given only the requirements and the plan. They worked cases by hand, with no simulation. Each fault
they could show is listed below with its fix and the test or run that covers it. A run that is not
built yet is named as such, and its part stands in the pending list.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - The first-cut filter gave 11.2 MHz closed-loop bandwidth once C2 and the half-period sampling
       delay were counted, and the spread reached 15 MHz. Two 128-cycle counts knew the gain to 13%.
     - Breaks the upper bandwidth limit
     - Centre 9.2 MHz with C2 and the delay in the loop: Icp x R near 0.25 V, C1 22 pF, C2 1 pF.
       Gain counts of 1024 cycles.
     - The model's tests (the -3 dB point of a zeta 0.707 loop at 2.058 wn, and the loop gain at
       0.72 and 1.36 times nominal). The model bench's bandwidth rows at every corner, after trim.
   * - DR-2
     - The gain measured at N = 6 was reused at N = 12, where a fixed stage delay lowers it, and a
       relock before any measurement divided by zero.
     - Breaks bandwidth and lock
     - Measure the gain at the band of every N at cold start and keep a trim table with valid bits.
     - The controller keeps BAND and TRIM for every N with valid bits. The logic bench's cold start
       and relock cases, and a test that the RTL's trim equals the model's for every N and band.
       The model bench's bandwidth rows take each N's own band and gain.
   * - DR-3
     - The ring's 5 uA reference line, mirrored about 200 times, gave 14 to 22 ps rms, and the
       low-pass that cures it outlasts the start-up wait.
     - Breaks random jitter and cold-start lock
     - Low-passes of 150 kHz or less on IREF_VCO and VREF with a fast-settle switch, band legs
       switched in their drains, start-up that repeats counts until two agree.
     - bias block with FS; bench coldstart at tt 25 C and at ss and ff, both temperature ends,
       with FS held by the controller's count rule, and the model's cold start on each run:
       calibration starts 13.5 us after FS falls with the ring within 0.011% of its final
       frequency, no band moves against a settled ring, the worst g error is 0.95%, and LOCK
       follows at N = 12 at every point. The ring is 0.22% and 0.18% off its tail mean when FS
       falls at ss -40 C and ff 125 C, which the wait after FS covers (coldstart note); the model
       bench's IREF_VCO noise path, which led to the ring's lower-noise line filter.
   * - DR-4
     - Above REG2's bandwidth the rejection is only the pass device's output conductance against
       the load and the decap, which gave 31 to 61 ps pp for a 10 mV sine.
     - Breaks deterministic jitter
     - Budget S x abs(H_REG2) at -41 dB from 1 to 10 MHz at ss, decap up to 1 nF, ring supply
       gain S at most 0.3.
     - vco bench prints S x abs(H_REG2) at 1, 3, 10, 30 and 100 MHz.
   * - DR-5
     - BAND and N changed on the reference edge on which CLK_EN fell, so the gated pulse ended at
       the new speed and could be under 40% of a period. The latch had no clear.
     - Breaks the output gate row
     - CLK_EN falls first and every analog control waits 2 cycles. The retiming latch is cleared
       by RSTB.
     - gate bench (band steps at 16 phases, start-up in each latch state), and the logic bench's
       order monitor in every case (with the stopped reference as its one exception, FL-11).
   * - DR-6
     - With the reference stopped while locked, LOCK and CLK_EN stayed high.
     - Breaks loss of lock
     - A watchdog clocked by FB.
     - Logic bench, reference stopped while locked.
   * - DR-7
     - The preset had to slew 22 pF in 16 ns from a 5 uA bias.
     - Breaks relock and band choice
     - The preset drives VCTRL only, and C1 follows through R.
     - Block bench preset at tt, ss and ff, -40 and 125 C: a relock step of the kind the controller
       makes settles VZ within 1 mV in 1025 ns at worst (ss 125 C), inside the 1.63 us of band
       search and neighbour count, and the level span is at most 1.31 mV short (0.7%, ss 125 C with
       the passives at 0.8). The model bench takes the preset's measured output resistance for
       calibration and relock (2.144 us from N 6 to 12 at tt), and the loop bench at tt starts
       from the preset cell's level (preset note).
   * - DR-8
     - (12 + BAND) covered 4.38:1, while the resistor spread alone needs 4.5:1.
     - Breaks range
     - (10 + BAND), 5.0:1.
     - vco bench prints the reserve to 1.5 and 3.0 GHz at every corner and temperature, and the
       doubled-wire-load table reprints it at 0.30 fF: band 0 at 0.15 V reaches 1.239 GHz at worst
       (ff -40 C) and band 31 at 0.45 V 3.604 GHz (ss -40 C), each within 0.01 GHz of its figure
       at 0.15 fF.
   * - DR-9
     - The CPU plan left out the vco sweeps, and the loop at ss needs 0.55 to 0.9 us.
     - Breaks CI time
     - Measure the cost of a time point first, split the vco runs by corner and temperature.
     - ``make cost`` projects every bench at every corner.
   * - DR-10
     - Headroom was budgeted at 0.665 V with VREF exact; at the ripple trough with VREF 3% high
       REG1 has 42 mV.
     - Breaks REG1 gain
     - Size at VDD 0.660 V with VREF off by 3% the wrong way.
     - ``make reg`` and ``make pump`` at ss, 0.660 V and 0.582 V.
   * - DR-11
     - The binary search keeps the highest band below target, which can leave the loop at the top
       of the window.
     - Degrades margin
     - Count the neighbouring band once more and keep the nearer. Keep band 0 or 31 within 2
       counts of the target, where it still locks within about 0.21 to 0.39 V.
     - The controller, the model and the loop bench each count the neighbouring band. The unit
       test of the lock sweep runs the model's search on the tt band table scaled from 0.83 to
       1.25 in 0.5% steps. Every point is valid, and lock VCTRL is 0.236 to 0.374 V at N = 6 and
       0.273 to 0.353 V at N = 12 (model, 6dc3ff7). At 1.240 and 1.245 band 0 counts 65 and is
       kept, locking at 0.295 and 0.287 V. ``make bandsweep`` runs the same 85 tables through the
       RTL, a cold start each (6dc3ff7, 233.8 CPU s): all 595 entries valid, each band equal to
       the model's rule on the controller's own counts, band equal to the model's calibration in
       543 and TRIM in 468, the rest within one. The logic bench runs 20 of the scales, and a case
       where band 0 and band 31 are kept 1 to 2 counts beyond the target and refused 3 beyond it
       (controller note).
   * - DR-12
     - The vco bench fed VREF and IREF from sources, so VREF's share of the supply step was not
       seen.
     - Measurement gap
     - Bias, REG2 and ring on the stepped supply.
     - vco bench.
   * - DR-13
     - Sixteen enable positions 21 ps apart can miss the latch's sampling window.
     - Test gap
     - A 2 ps sweep around the sampling edge.
     - gate bench.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R2-1
     - At a slow, cold start the ring is not yet running when FS ends, so two counts of zero agree
       and calibration fails on a good part. A running ring can also pass a one-count agreement
       while still 7% off.
     - Breaks cold start
     - Keep FS on until FB counts are non-zero, plausible and stable, then release it, wait five
       low-pass time constants and require agreement of 1024-cycle counts.
     - The controller holds FS until two 64-cycle counts are non-zero, plausible and agree, waits
       1325 cycles, and requires two agreeing 1024-cycle counts. Logic bench cases: a slow start
       where the ring runs late (FS stays on, no false calibration) and a calibration that cannot
       succeed. The cold-start bench shows the analog case at ss and 125 C.
   * - R2-2
     - The loop row looked only at the REF to FB offset, so a loop that never raises LDW could pass.
     - Breaks lock detection
     - The loop bench counts lock only with LDW high at every one of the last 16 reference cycles.
       The PFD bench measures LDW's window against phase error for both signs.
     - loop bench (lock_typical), pfd bench. The LDW level-up stage keeps the window at the
       controller's input (ldw block bench), and the logic bench's chattering case takes each
       corner's window of both signs.
   * - R2-3
     - A band chosen at one temperature end can need a control voltage outside the window at the
       other.
     - Breaks lock across temperature
     - Bench drift measures it. The ring's control transconductor is referenced to a replica at
       0.30 V, with the centre current from IREF, and its reference mirror has 160 nm channels.
     - Bench drift and its row held_band_drift at ss and ff. At ss the margin went from -137 mV to
       +89.9 mV, and at ff it is +56.9 mV (N = 6, band 1 chosen at -40 C needs 0.393 V at
       125 C), each from signoff sim of bench drift on the new ring. A deck whose operating point
       runs away is run again with another pair of ring stages held.
   * - R2-4
     - With FB stopped, LDW keeps the last narrow comparison and the FB-clocked watchdog stops too,
       so lock stays flagged.
     - Breaks loss of lock
     - A reference-clocked check that declares loss of lock and drops CLK_EN when the FB Gray
       counter has not moved for 4 reference cycles.
     - The controller's FB check. Logic bench case, FB stopped while locked.

Review of the first loop
------------------------

The first whole loop was read again after it landed, from its netlists, benches, lock transient and
notes and one whole sign-off run on a clean clone. Its cases and what now covers them:

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - FL-1
     - The tt lock run ended at 250 ns with FB - REF at -22 ps, still moving about 1 ps a cycle on
       the R x C1 tail. The 15 ps spread over 16 cycles passed during that tail, and the spur was
       taken there.
     - Lock and spur judged before settling
     - Settled now means a least-squares trend under 0.1 ps a cycle over the last 16 cycles and a
       mean within 5 ps of the static offset, which the loop bench predicts from its own short run
       of bias, REG1, PFD and pump at its corner. The run length comes from the model's cycle-step
       loop, with at most one extension. The spur is taken from the settled window. At tt the loop
       settles at -8.0 ps against -7.7 ps predicted, at ss at -11.2 against -12.5 ps.
     - loop bench at every corner (lock_typical, lock_corners, reference_spur), with the model
       against the schematic over the whole trajectory (model_agreement).
   * - FL-2
     - One sign-off run on a clean clone took about 105 minutes of wall time on 8 cores, because
       the vco run at ff and 125 C took about 85 minutes.
     - CI can fail on time alone
     - The vco bench's segments are shorter, its step ceiling was measured, the second bias and
       REG2 of the AC run are read in only for that run, and the supply step and REG2 path run at
       the slow corner alone.
     - ``make cost`` projects the whole CI run at every corner on 2 and 8 cores. The last whole run
       (clean clone of commit 770ffac) took 77 minutes on 8 cores and 255 CPU minutes, and its
       mismatch bench, which stopped at its first deck there, adds about 50. That was about 150
       minutes on 2 cores, twice the 75-minute aim (FL-8 below).
   * - FL-3
     - The supply step missed at ss and 125 C (0.065%).
     - Breaks supply_step
     - The model bench's supply paths showed the band switch gates on VDD as the cause (0.058% of
       it). The ring now drives them from VDD_VCO.
     - vco bench at ss (supply_step, 0.010% at ss 125 C), model bench supply paths.
   * - FL-4
     - A band chosen at one temperature end needed up to 137 mV beyond the window at the other.
     - Breaks lock across temperature
     - Centre replica on the ring's control transconductor (ring note, temperature slope).
     - Bench drift at ss (+89.9 mV) and ff (+56.9 mV), row held_band_drift.
   * - FL-5
     - The loop bench held CLK_EN high from the start.
     - Test gap on the first output edge
     - The loop bench runs the controller's RTL in Icarus through d_cosim on every logic pin but
       RSTB, from the last step of a relock search, and counts CLKOUT edges before LOCK. FB starts
       100 ps early, because the RTL raises PFD_EN after a REF edge.
     - Logic bench (no CLK_EN before LOCK in every case) and the loop bench's row
       edges_before_lock at every corner.
   * - FL-6
     - The whole-loop deck at ff and -40 C stops at its operating point.
     - No loop figure at ff
     - A 4 ps step spans the 3 ps CKDIV edge at ff and -40 C, and the Newton iteration runs away
       to NaN in the prescaler, which ngspice does not recover from. The node named was only the
       first in ngspice's list. The loop bench takes a 2 ps step at ff and leaves the divider free
       in the whole-loop decks, with no shunt (loop note, cause of the stops).
     - Loop bench at ff (lock_corners, reference_spur, model_agreement).
   * - FL-7
     - The README's two commands failed on a fresh machine, since only CI made the Python
       environment. ``make check`` stopped for want of pytest, and ``make typical`` failed in its
       plot step after 30 minutes of simulation.
     - Breaks the documented use
     - The Makefile makes its own environment (a venv under build/ with the packages the project
       imports, at pinned versions) as a prerequisite of both targets. CI installs only the system
       packages and calls ``make check``.
     - CI on a clean clone with an empty HOME.

Review after the controller, the model and the corners landed
-------------------------------------------------------------

With every built row met at every corner, the project was read again from one whole ``.ci/run`` on
a clean clone, its logs and the notes, and tried as a new user would. Its cases and what now
covers them:

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - FL-8
     - The sign-off cost 311 CPU minutes (88 minutes on 8 cores). This machine kind is set at 2
       cores, where CI's 120 minutes hold about 220 CPU minutes after the install.
     - CI fails on time alone
     - The loop runs stop once they can be judged, in chunks continued from their saved state, and
       ss and ff start C1 at the band run's lock voltage (tt still starts from the preset). A step
       too small stops the run a period before it and continues with the same options. The vco
       bench drives its logic pins through resistors, keeps only the output buffer's input stage
       and takes a step set by band 0's period. The mismatch bench measures only the bands that
       decide the overlap and the lock bands. The gate bench loads CKDIV in place of the divider.
       The model bench starts its ff band sweeps at the step that they need.
     - A whole ``.ci/run`` on a clean clone of commit 8813af8 with an empty HOME: 141.3 CPU
       minutes (user 8410 s, system 65 s) and 42.8 minutes on 8 cores, every built row met and
       the three faults caught. The loop bench took 1786, 1205 and 1942 CPU s at tt, ss and ff.
       ``make cost`` projects a run from measured runs.
   * - FL-9
     - The vco bench at ss and -40 C printed no REG2 supply path, because its AC operating point
       did not converge.
     - REG2's rejection unknown at the cold end
     - The AC run left the unpowered ring and output buffer in the deck, whose latch nodes only
       leakage tied to anything. It now reads in the second bias and REG2 with their load alone,
       with no node shunt (REG2 note, design failures).
     - vco bench at ss -40 C: S x abs(H_REG2) -56.8 dB at 1 MHz, as at 25 and 125 C.
   * - FL-10
     - The model-bench and noise notes gave the deterministic jitter at ss as 23.8 and 24.6 ps pp,
       a miss, from runs made before the band drivers moved to VDD_VCO.
     - Wrong figures in the notes
     - Those tables are marked as superseded, and each table names the run or commit that made it.
     - The model bench and noise notes; deterministic jitter at ss 3.141 ps pp at ss (model bench, commit 79c6fac).
   * - FL-11
     - The controller note said that every analog control waits 2 reference cycles after CLK_EN
       falls, while with the reference stopped the watchdog gates PFD_EN 3 FB edges after its
       alarm.
     - Rule stated wrongly
     - The note states the rule as built, with the stopped reference as its one exception. The
       logic bench's order monitor counts FB edges from the watchdog's alarm to the cut, exactly
       3. A reset with the reference stopped released the cut, and now leaves it in place until
       the reference is back (controller note, reset).
     - Controller note; logic bench (16 cases, 0 failures, commit 6dc3ff7), with a case that
       resets with the reference stopped. That case fails on the RTL before the fix, and the
       reference-stop case fails with ``CUT_DELAY`` set to 2 or 4.
   * - FL-12
     - The loop bench's settled test (trend under 0.1 ps a cycle over 16 cycles) failed on a loop
       that holds lock with a supply tone near the bandwidth, and white reference edge noise of
       1 ps rms tripped it about one window in 20.
     - lock_typical could fail by chance, and the supply sweep's transistor points could not be judged
     - The test fits a tone of given or searched period with the trend and bounds the trend by the
       window's own scatter at a false alarm rate of 1e-3 (loop note, settling and run length).
     - Unit tests on a decay alone, with a tone and with 1 ps rms of white noise, in both orders of
       size; the supply sweep's transistor loop at ss with a 10 mV pp tone at 2.5, 10 and 50 MHz,
       settled over every window with the tone fitted (commit 0f42947, supply rejection note).
   * - FL-13
     - REG1 passes part of a VDD tone to VDD_CP, which moves the detector's delay as well as the
       pump's current, and the bench supply of the logic-pin drivers and the spine stage stayed
       clean while VDD carried the tone.
     - Supply paths missing from the sweep
     - The model takes the detector's timing on VDD_CP as a supply path, from its lock pulses at
       VDD_CP 3% down and up. The loop deck puts a VDD tone on the bench supply as well as on VDD.
     - Model bench at every corner (detector path 0.27, 0.99 and 0.60 fs pp at the worst
       frequency at tt, ss and ff); loop bench unit tests of the tone; the sweep's transistor points,
       whose deck carries the tone on both supplies (commit 0f42947, supply rejection note).
   * - FL-14
     - ``make typical`` on a fresh clone with an empty HOME stopped after the vco bench, because
       ``signoff sim --corner tt`` judges every row at tt and the deck ran the supply step at ss
       alone.
     - Breaks the documented use
     - The vco deck also runs the supply step at tt 25 C when that run is made alone.
     - ``make typical`` on a fresh clone of commit c620de5 with an empty HOME ran through in 37
       minutes (2196 CPU s): the vco bench at tt 25 C met all four of its rows (supply step
       0.0054%), then the loop and model benches at tt, and the three plots were made.
