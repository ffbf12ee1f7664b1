Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan. Each finding below came with a failing case worked by hand. A second reading of the plan against the specification added C1 and C2. The table keeps each finding, how serious it is, what was done and which test or run covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A Miller capacitor from X around A2's second stage, the class-AB driver and the X pair closes a positive loop gain of about +60, so X loses its virtual ground at tt.
     - serious
     - The X pair is A2's output stage and the compensation spans one inversion, returned through a cascode node of A2's first stage.
     - stability bench (pm_ccii at quiescent and +-1.2 uA), step bench (x_excursion_mv), planted fault ``ccii_compensation``
   * - R2
     - A 275 kOhm vcm divider reaches the output with a gain of 2 in band and 1 to 10 kHz, 6.9 uVrms on its own.
     - serious
     - bril_vcm is 20 kOhm Thevenin with wide power switches (their flicker dominated at first, see the design notes).
     - trim bench (vn_vcm_uv line of the noise breakdown, vn_uv)
   * - R3
     - The mirror poles near 3 kHz raise the trimmed cutoff by about 2.6%, which the replica never sees.
     - serious
     - The threshold aims at a replica 3.6% longer (half an LSB plus the nominal pole shift). I_X comes from a translinear reference.
     - trim bench (fc_hz at every corner), ccii bench (fmirror_hz, ix_na at every corner)
   * - R4
     - done from a flop on the gated clock rises before the last gated edge and before the comparator settles low.
     - serious
     - The deciding edge latches the bit, closes the clock gate and turns the comparator off. done rises one free-running cycle later.
     - trim bench (toggles_after_done), controller order test in Icarus
   * - R5
     - A truncating SAR and a 1% (1 sigma) 32:1 ratio put the linear cutoff sum at 6.7 to 7.7%, and the code law could not give both its nominal code and its range.
     - serious
     - R_seg = (48 + code) R_u with code 14 nominal. The threshold is placed half an LSB long. Copies use 8 units.
     - trim bench (fc_hz at corners and across 20 mismatch samples, code printed)
   * - R6
     - At 1 Vpp and 20 Hz each half-wave runs through one class-AB path, so a P/N gain mismatch e gives HD2 of about 0.04 e. The offset budget had allowed e = 30%.
     - serious
     - e is held under 3% systematic by equal drain voltages in each ratio pair.
     - thd bench at every corner, ccii bench (e_pct at every corner)
   * - R7
     - A 260 ms transient with the 1 MHz clock running takes hours.
     - serious
     - The thd and step benches stop the clock a few cycles after done, or hold the code.
     - bench run times printed by CI
   * - R8
     - The offset row was said to drop the mean.
     - rejected
     - None. The row judges mean plus and minus three sigma.
     - offset bench (30 samples)
   * - R9
     - The noise row holds the schematic core only.
     - moderate
     - The locked noise rows follow the extracted core once bril_ccii_core has its layout.
     - pending until the core is drawn (C1)
   * - R10
     - At ss_cold a 1 V step drives 1.09 uA into X, above the +-1 uA at which the loop was to be judged.
     - moderate
     - The CCII- loop is judged at +-1.2 uA.
     - stability bench
   * - R11
     - The area estimate left out the op-amp input pairs.
     - minor
     - Added to the area estimate.
     - datasheet (pending)
   * - C1
     - With the drawn core, I_Z or the drain equalisation can move, so the filter could give 10.5 uVrms extracted and 9 uVrms on the schematic while every row passes.
     - moderate
     - The drawn core's own configuration runs bril_filter around the extracted core at the calibrated code and holds its 0.5 Hz to 10 kHz noise to 10 uVrms at typical as a binding row.
     - not built yet, listed in signoff/pending under ``ccii_core_layout``
   * - C2
     - en low during calibration turns the bias off. If the controller restarts at the first bit, a comparator still without bias reads low, bit 4 is dropped, and an ff_hot die ends at code 15 or less with fc near 124 Hz.
     - serious
     - When en returns before done, the controller restarts at the 32-cycle bias wait.
     - controller order test in Icarus (en dropped during calibration, comparator input low during the wait)
