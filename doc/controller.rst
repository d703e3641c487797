Controller
==========

The controller is not built yet. This note holds the rules that its logic and its bench must
follow, so that the cases found in review are not lost before it exists.

The controller runs from the reference (250 MHz) and drives BAND, TRIM, N, FS, PFD_EN, PRE_EN,
PRE_SEL and CLK_EN. It reads FB, through a Gray-coded counter, and LDW.

Start-up
--------

- Bias and regulators are enabled with FS asserted, VCTRL is preset to 0.30 V and BAND is set to 16.
- FS stays asserted until the 64-cycle counts of FB are non-zero, within the range that the bands
  can give, and two in a row agree within one count. A stopped ring reads zero and never passes.
- FS is then released, and the controller waits at least five time constants of the bias
  low-passes (at least 5.3 us for a 150 kHz pole) before calibration.
- Calibration starts only when two 1024-cycle counts agree within one count. After 16384 cycles
  without agreement, CAL_FAIL is set and the output stays gated.

Calibration and relock
----------------------

- For each N from 6 to 12, a binary band search of 5 steps (4 cycles to settle and a 64-cycle count
  each), one more count of the neighbouring band to keep the nearer, then the gain from two
  1024-cycle counts at VCTRL = 0.20 and 0.40 V. The table keeps BAND and TRIM for each N with a
  valid bit.
- A valid write of N repeats the search at the new N and loads TRIM from the table. A write during
  calibration waits for it to finish.

Lock and loss of lock
---------------------

- Lock is 64 consecutive cycles of LDW.
- Loss of lock is any of: LDW low in 4 of 16 cycles; 4 FB cycles without a reference edge (the
  watchdog clocked by FB); 4 reference cycles in which the FB Gray counter has not changed. The
  last catches a stopped divider or ring, during which LDW holds its last narrow comparison and
  the FB-clocked watchdog is stopped too.
- Loss of lock clears LOCK, drops CLK_EN and PFD_EN, so that VCTRL holds.

Ordering
--------

- CLK_EN falls first. BAND, N, PFD_EN, PRE_EN and PRE_SEL change only after CLK_EN has been low for
  2 cycles, in every sequence, reset included.
- A write of N outside 6 to 12, or to an unknown address, changes nothing and sets a sticky error
  bit.
