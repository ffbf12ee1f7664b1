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
     - The locked noise rows follow the extracted core, since bril_ccii_core has its layout.
     - trim bench (C1)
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
     - The core is drawn, and signoff/bril.toml simulates its extracted netlist in every bench, so the locked noise rows (noise_typical among them) bind the extracted core. The core's own configuration holds DRC, LVS and the 32:1 ratios of the extracted core.
     - trim bench (vn_uv at tt), signoff/bril_ccii_core.toml
   * - C2
     - en low during calibration turns the bias off. If the controller restarts at the first bit, a comparator still without bias reads low, bit 4 is dropped, and an ff_hot die ends at code 15 or less with fc near 124 Hz.
     - serious
     - When en returns before done, the controller restarts at the 32-cycle bias wait.
     - controller order test in Icarus (en dropped during calibration, comparator input low during the wait)

Review of the first landing
---------------------------

The landed design was reviewed against the specification over its whole range: the full output swing, the worst code for each row, every mode, the corners' crossings and mismatch at the extreme corners. Each finding came with a failing case. The runs named below are `signoff sim` runs of the bench at the corner given, with the drawn core extracted, unless the design notes say otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - A1's compensation follower ran out of headroom once out rose about 0.8 V above mid-supply. The filter loop had 10.8 degrees at ss_cold and 46 at tt with out = vdd/2 + 1 V, and no bench drove out that high.
     - serious
     - A1 has direct Miller capacitors (24 pF a side) from out to gp1 and gn1, each through a 20 kOhm nulling resistor (bril_miller). A2 keeps its follower in bril_miller_ccii, because X stays at vcm. The stability bench judges the filter loop at out = vdd/2 and vdd/2 +- 1 V, and the step bench steps both ways.
     - stability bench (pm_filter at three output levels), step bench (four edges), every corner and the 16 crossings
   * - L2
     - The trimmed cutoff sat high (101.9, 101.1 and 103.5 Hz), and the replica's own excess and the corner spread of the mirror-pole shift were not corrected.
     - serious
     - The segments are now 42 + code units, so the code keeps two codes of room at each end at every crossing, and the cutoff at tt lands at 99.7 Hz. The corner spread of the pole shift was not narrowed (see the design notes).
     - trim bench at every corner and crossing, 20 cutoff samples at ss_cold and at ff_hot (`make records`)
   * - L3
     - The noise at tt was 9.77 uVrms against 10, with the op-amps' folding sinks as large as their input pairs and I_X set by small devices (sigma about 7%).
     - moderate
     - Degenerated folding sinks, A1's tail at 8 ib, and three times the W and L of the translinear devices that set I_X.
     - trim bench (vn_uv with its breakdown: 8.56 uVrms at tt with the extracted core, 8.55 with the schematic core), 10 noise samples at tt (`make records`)
   * - L4
     - rshunt=1e12 drew about 3 nA out of X through the resistor arrays and moved the offset by 3 mV and I_X by 1 nA.
     - moderate
     - Benches that measure about an operating point put ground at mid-supply. Each row was compared with the same deck at 1e15, before the compensation change. Against the final margins every shift is under a tenth of its margin (the noise moved by 0.026 uVrms, and its margin at tt is now 1.45 uVrms). The ccii bench runs at 1e15.
     - design notes (Simulation), runs named there
   * - L5
     - THD was -54.7 dB at ss_cold against -68.7 at tt, unexplained.
     - moderate
     - The trim switches' on-resistance in the three segments away from X was the cause. The switches are wider, the bench holds code 0 and prints HD2 and HD3.
     - thd bench at every corner, 5 samples at ss_cold (`make records`)
   * - L6
     - With en low the output-stage gates and class-AB stacks floated, and nothing measured the power-down state.
     - moderate
     - Clamps on gp, gn, vabp, vabn, ib, vcm and the comparator's bias node. The trim command's calibration transient at each corner goes on into a power-down: it drops en for 0.5 ms, raises it and prints the supply current with en low, the code change, done and the return time. The separate powerdown bench of the first repair was folded into it.
     - trim bench at every corner (idd_pd_ua, code_change, done_held, return_ms)
   * - L7
     - The step and stability decks held code 14, so at ss_cold the step drove less current into X than a calibrated filter does.
     - minor
     - Stability holds code 0, the worst of 0 and 31. The step bench holds the lowest code whose cutoff is 106 Hz or less.
     - stability and step benches
   * - L8
     - The trim command's same-draw check compared levels that another draw moves by only 1 mV.
     - minor
     - It compares the bias pin, vabp2 and pref to 0.2 mV, levels that another draw moves by millivolts.
     - trim bench mismatch samples
   * - L9
     - The idle current was averaged while it still settled.
     - minor
     - It is averaged over a short transient of the held state, which starts from its operating point.
     - trim bench (idd_ua)
   * - L10
     - Files were left at the repository root.
     - minor
     - Removed.
     - repository
   * - L11
     - CI took 41 minutes on 8 cores.
     - minor
     - The trim samples run only the calibration chain, THD holds code 0 without a calibration, stability holds one code. The CI run of 2026-12-24 took 24 minutes on 8 cores and 162 core-minutes of bench run time.
     - bench run times printed by CI
   * - L12
     - The code and supply blocks were repeated in four decks and the THD routine was copied into its check.
     - minor
     - benches/supply.inc and benches/code.inc are shared, and the thd bench checks its own routine on a known signal in the same run.
     - thd bench (thd_check_db)

Review of the compensation change
---------------------------------

Before A1's compensation was rebuilt (L1), the change was reviewed by a reviewer with no part in it, given only the specification and the change. The change moved the compensation out of bril_opamp into a cell for each loop (direct Miller with nulling resistors for A1, a follower Miller for A2), degenerated the folding sinks and doubled A1's tail. The reviewer worked each case by hand, and the table gives its findings with what was done. Operating points come from copies of the stability bench with vdd set to 3.0 V (build/run/hr_ff_hot and hr_ss_cold).

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - The Miller zero over the swing: the weaker output device keeps 65 to 77 uS, and the zero stays in the left half-plane at every corner.
     - rejected
     - The resistors were sized at ff_hot, where the margin is lowest. The hand model's margins were upper bounds: 40 kOhm with 8 pF gave 50 to 52 degrees at ff_hot in simulation.
     - stability bench at every corner and crossing
   * - A2
     - The class-AB pair links gp and gn near 130 to 200 kHz, and an uneven split of Cc makes a doublet.
     - minor
     - Cc is split equally (24 pF a side). The filter loop keeps its margin at all three output levels at every corner, so no doublet shows at crossover.
     - stability bench (pm_filter at out = vdd/2 and vdd/2 +- 1 V)
   * - A3
     - A1's slew on the 1 V step.
     - rejected
     - None.
     - step bench (peak_ratio)
   * - A4
     - A2's degenerated sinks at ff 70 C 3.0 V with X sourcing 1.2 uA could leave saturation.
     - moderate
     - None needed. The sinks are long stacks in weak inversion, and their Vds there is 0.224 V against about 0.12 V for saturation (0.245 V at quiescent).
     - copy of the stability bench at ff_hot with vdd 3.0 V; pm_ccii and x_excursion_mv at the crossings
   * - A5
     - A1's sinks at ff 70 C 3.0 V with out at vdd/2 + 1 V.
     - minor
     - None needed. Their Vds is 0.429 V there.
     - the same copy
   * - A6
     - The degeneration resistors' own noise limits the gain, so noise would reach only 8.6 to 8.7 uVrms and never the 8 uVrms stretch row.
     - minor
     - Accepted. The noise at tt is 8.55 uVrms, and the 8 uVrms stretch row stays missed.
     - trim bench (vn_uv and its breakdown)
   * - A7
     - The nulling resistors' noise.
     - rejected
     - None.
     - trim bench (vn_a1_uv)
   * - A8
     - A2's follower current source at ss 0 C 3.0 V.
     - minor
     - The follower's well is tied to its source. Its current source keeps 0.87 V at ss_cold with vdd 3.0 V and 1.09 V at ff_hot.
     - the same copies
   * - A9
     - The CCII- loop's 54.3 degrees with 1.2 uA out of X was left to unstated resizing, and the follower's 72 kOhm puts a corner near crossover.
     - moderate
     - The follower drives 16 pF split equally between gn and gp. pm_ccii is 63.9 degrees or more at every corner.
     - stability bench (pm_ccii at 0 and +-1.2 uA)
   * - A10
     - Power-down with the new cells: gn1 could be pulled below ground through Cc.
     - minor
     - gp1 and gn1 are clamped by bril_pdclamp, and the follower's source is fed from ib2, which bril_bias pulls to vdd.
     - powerdown bench at every corner and crossing
   * - A11
     - Offset from the added tail current; an undegenerated sink reference.
     - rejected for A1's tail, minor for the reference
     - Each sink reference is degenerated at the same drop as its sinks.
     - offset bench (30 samples)
   * - A12
     - Supply current.
     - rejected
     - None.
     - trim bench (idd_ua)
   * - A13
     - THD at 1 Vpp and 20 Hz.
     - rejected
     - None.
     - thd bench
   * - A14
     - Size of Cc.
     - minor
     - A1 uses 48 pF (24 cap_cmim units, about 32,000 um2) and A2 16 pF (8 units, about 10,700 um2).
     - datasheet (pending)
   * - A15
     - Found in simulation after the review: with 80 kOhm nulling resistors the output pair and the resistor closed a local loop that oscillated at 12.8 MHz during power-up, while the pair carried 0.4 mA.
     - serious
     - 40 kOhm with 16 pF a side settled at tt and ff_hot but oscillated at the crossing ff, wcs, 3.6 V, 0 C, where A1's slow sink bias lets the output pair carry 2.7 mA during power-up. A1 now has 20 kOhm with 24 pF a side, and 25 kOhm still oscillated there.
     - trim bench calibration transient at every corner and crossing; design notes

Review of the specification's landing
-------------------------------------

The landed design was read again as at a design review, with a clean-clone CI run and runs outside the project, and each finding came with a failing case. The fixes are described in the design notes, and the runs that cover them are listed here.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - During power-up A1's sink bias charged slowly while its tail was already on, so the input pair lifted gn1 with gp1 low and the output pair carried 1.6 mA (largest 1 us mean, 10.5 us, tt). That current closed a local loop through the nulling resistors, which had to sit in a narrow window.
     - serious
     - A1's tail is mirrored from a copy of a sink unit, and a start-up hold keeps the output-pair gates and the class-AB pair off until the sinks carry half their current. The surge is gone (at most 0.233 mA over the 16 crossings), and the nulling resistors moved from 20 to 25 kOhm. At 0.75 and 1.25 times that value the filter loop keeps 56.3 and 69.4 degrees at ff_hot.
     - trim bench (powerup_current, the largest 1 us mean of the vdd current over power-up, calibration and en's return, at most 0.5 mA at every corner); power-up at the 16 crossings and stability and power-up with the nulling resistors at 0.75 and 1.25 times their value (`make powerup-records`, doc/crossings.md)
   * - S2
     - From a checkout path with capital letters ngspice lower-cased the controller's .vvp path, Icarus could not open it, and the transient ran on with no controller (one run hung).
     - serious
     - The controller is linked into each run folder under a lower-case name, a missing controller fails before ngspice starts, and a co-simulator load message stops the run at once.
     - unit tests of the path handling and the load messages (tests/test_trim.py); `make trim` and the model bench run from /tmp/BrilCaps/Main (design notes)
   * - S3
     - en falling within a setup time of the last decision could leave done high with a bit read from a comparator that was turning off.
     - moderate
     - en acts only through its synchronizer, and the last decision counts only when the synchronizer shows en still high on the edge after it. Calibration takes 83 cycles.
     - controller bench (en's fall swept in 50 ns steps across the last decision, 84 points, on the RTL and on the routed netlist); reset test; flow slacks
   * - S4
     - The datasheet's restart row, the L6 row of this table and the README's CI figures were stale.
     - minor
     - Corrected, each naming its run.
     - the README's results and CI figures and the datasheet's tables and modes, from the CI run of 2026-12-25 on commit 5020e22
   * - S5
     - The 8 uVrms stretch row was missed at 8.56 uVrms, with A2's flicker noise and A1's thermal noise the largest shares after the output mirrors.
     - moderate
     - A1's input pair has four times its W/L in the same area, which took the noise at tt to 8.21 uVrms. The bias-range repair (S7) then raised I_X and the mirrors' noise, and the CI figure at tt is the README's. Three recorded attempts missed 8 uVrms, and the analysis in the design notes (Op-amp noise) puts it out of reach with the present I_X, so the row stays printed as missed with its best figure, and it stands in signoff/pending.
     - trim bench (noise_typical_8uv, vn_uv with its split)
   * - S6
     - Two input units of the core's 32:1 mirrors end their abutted chains, so their diffusion ends differ from the others'.
     - minor
     - None needed for the core (about 0.06% on the ratio). In the drawn op-amps every matched unit is a diffusion of its own with the same neighbours on both sides, and every row of units starts and ends in a dummy, so no matched unit sits at an open end. A series stack (the folding sinks, the summing mirror) is one unit, and its two ends are signal nets, where an abutted dummy would be a device that LVS keeps, so the stacks end without one, alike in every unit.
     - layout/opamp_ccii.py and layout/opamp.py; DRC and LVS in signoff/bril_opamp_ccii.toml and signoff/bril_opamp.toml
   * - S7
     - With 0.8 uA into ibias the step rows failed at ff_hot (X excursion 53.97 mV against 50, peak slope ratio 0.892 against 0.9).
     - serious
     - A2 runs at 1.5 times its bias with 20 pF of compensation, and the X-pair reference is 1.34 times stronger, so I_X and A2's bandwidth both rise (design notes, Op-amp and CCII- loop). The datasheet states the bias range of 0.8 to 1.2 uA. At 0.8 uA and ff_hot the X excursion is 42.2 mV and the slope ratio 0.907.
     - trim, stability and step at 0.8 and 1.2 uA at every corner (`make bias-range`, doc/crossings.md, 2026-12-25)
   * - S8
     - The return time after en rises was stated without its condition: the trim bench holds en low 0.5 ms, and longer power-downs return later.
     - minor
     - Datasheet and README state the 0.5 ms.
     - datasheet (Modes, electrical characteristics); README results
