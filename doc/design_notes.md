# Design notes

Failures met while designing, with their cause and fix. Figures name the bench and corner that gave them; all are from the schematic.

## Mid-supply divider
- The first divider (eight 6 kOhm rppd units a half, 5 um wide, with 10 um / 4 um power switches) gave 720 nV/rtHz at 0.5 Hz on vcm (`signoff sim`, probe deck, tt), three times the flicker that a lone resistor pair of the same size gives. The cause was the flicker noise of the power switches, which carry the full 41 uA in triode. We widened them to 40 um (PMOS) and 16 um (NMOS), which brought vcm to 207 nV/rtHz at 0.5 Hz and 18 nV/rtHz white.
- The divider then uses two 20 kOhm units a half, 10 um wide. A lone pair of 40 kOhm rppd halves gave 351 nV/rtHz at 0.5 Hz at 5 um width and 184 nV/rtHz at 10 um (probe deck, tt), so the width was set by flicker.

## Resistor arrays and linearity
- The thd bench at code 0 gave -58.6 dB at tt with HD2 at -59.1 dB (thd bench, tt, scratch deck with the X and Z currents probed). At 20 Hz the X current (98 nA) is the small difference of the Rin and Rf currents (630 nA each), so a nonlinearity of the arrays is six times larger against the capacitor current. Each array current carried HD2 at -65 dB, and both add in X. Tying every unit's substrate terminal to the middle of its segment changed nothing, while four times wider trim switches gave -64.5 dB (HD2 -67.1 dB). The cause is the switches' on-resistance, which moves with the signal in the three segments whose X end is not at X. The switches are now 20/0.45 um NMOS and 40/0.4 um PMOS (1/40 of a unit), and the bench gives -65.1, -60.9 and -66.5 dB at tt, ss_cold and ff_hot at code 0 (thd bench, every corner). ss_cold is the worst corner because the switches are slowest and the supply lowest there.
- This also explains the first landing's THD of -68.7 dB at tt against -54.7 dB at ss_cold (full sign-off run of the first landing). The bench judged the calibrated code, 15 at tt (one group shorted by its switches) and 4 at ss_cold (four groups shorted). Code 0 shorts all five, so the bench now holds code 0 at every corner.

## Measurements
- The first THD deck used ngspice's `fft` over four periods. ngspice pads the record to a power of two, so the bins no longer fell on the harmonics of 20 Hz, and a signal of known -44.68 dB read -6.8 dB. We replaced it with direct Fourier sums at 20 Hz and its harmonics.
- The direct sums then read -44.85 dB, because the record holds both end points and the DC level leaked into every harmonic. The DC level is now taken out first, and the same signal reads -44.685 dB (thd_check bench, every corner).

- The step bench's peak output slope was read from `deriv` on the simulator's own time points, which grow to 10 us away from the edges. The slope peaks about 1.3 us after an edge ends, where the A2 loop lets go of X, and the reading depends on the time steps there (step bench, tt, code 14, first edge: 0.936 with steps up to 10 us, 0.965 up to 1 us, 0.995 with 0.25 us everywhere, which took 19 minutes). Breakpoints every 0.25 us around each edge end read 0.963 with a window of 14 us and 0.936 with one of 60 us, because each breakpoint restarts the integration at first order and damps the short peak. The bench keeps the 14 us window and takes `deriv` on a uniform 0.25 us grid. Its reading lies below the fine run's at every edge, so the row is judged on the low side (build/run/l4n_step, l4q_step and l4o_step).
- The first step bench held code 0, which gave 0.853 at ff_hot (fc 175 Hz, a state that no calibrated filter reaches) against 0.903 at tt. The bench now holds the lowest code whose cutoff is 106 Hz or less, found by bisection on the .ac cutoff, so it judges the fastest filter that the trim can leave and the largest X current of a calibrated filter.

## Op-amp and CCII- loop
- Indirect compensation into the source of the self-cascoded summing mirror made A1 peak by 12.5 dB at 2.5 MHz with its phase past -180 degrees (A1 open loop, tt). The cascode's gm (about 12 uS) was far below the input pair's (50 uS), and a buffer in the Miller path needs several times the input gm. The Miller capacitors are now driven from the output through a PMOS follower, which blocks the feedforward path as well.
- The CCII- loop at -1.2 uA into X had 48 degrees at tt, 51 at ss_cold and 45 at ff_hot. At 31 nA per device the floating class-AB pair coupled gn to gp through a pole near 20 to 35 kHz. The folding sinks were raised to 3 ib with the class-AB devices at ib/2, which gave 60.5, 63.9 and 57.3 degrees.
- A2 runs at an eighth of A1's bias (125 nA). At quiescent gm_X R is only about 0.25, so the phase margin needs an input gm of at most about 8 uS.
- A1's Miller capacitors used to hang on a PMOS follower of the output, fed by 4 ib from vdd. The follower's source sits one Vsg above out, so the current source ran out of headroom once out rose about 0.8 V above vdd/2. The filter loop had 60.7 degrees at out = vdd/2 but 47.2 at vdd/2 + 1 V (stability bench, tt, code 0). A1 now has direct Miller capacitors from out to gp1 and gn1 (bril_miller), each in series with an rhigh nulling resistor. A2 keeps the follower (bril_miller_ccii), because X never leaves vcm by more than the virtual-ground window.
- With 40 kOhm nulling resistors and 8 pF a side, the filter loop had 63 to 65 degrees at tt and 75 to 77 at ss_cold, but 50 to 52 at ff_hot (scratch copy of the stability bench, schematic, code 0, all three output levels). rhigh is at its low corner there and loses another 10% to its temperature coefficient, and with 20 kOhm the margin fell to 38 degrees at ff_hot. The left half-plane zero has to sit near crossover to cancel the output pole (about 1.3 MHz with 175 uS of output gm into 21 pF). We sized the resistors at ff_hot and raised them to 80 kOhm, which gave 70 to 72 degrees at ff_hot and 82 to 85 at tt and ss_cold in the same scratch deck. Crossover then moves from about 400 kHz (ff_hot) to 900 kHz (ss_cold), since above the zero the loop gain runs flat until the output pole. A1's first stage has twice its old current, so holding the old crossover would have needed about 30 pF.
- With the compensation moved out of the op-amp, the CCII- loop with 1.2 uA drawn out of X still had 55.2 degrees at tt with 12 pF, 2 of them on gn (scratch copy of the stability bench, schematic, code 0). 14 pF (3 on gn) gave 61.5 degrees and 16 pF split 4 and 4 gave 67.1, so the follower now drives 16 pF, half of it on gn.
- The ccii bench's operating point fails at tt with the schematic core (dynamic gmin, true gmin and source stepping all fail, and the transient operating point leaves X at 0.86 V), with the old op-amp as well as the new one. The deck raises rshunt to 1e15, and with the configuration's 1e12 the same deck converges with I_X at 10.4 nA (scratch copy of the ccii bench, tt). With the extracted core, which every configuration simulates, the deck converges with 1e15 at every corner (ccii bench, tt, ss_cold, ff_hot), so the schematic core is only used for quick studies with the shunt.
- The folding sinks of both op-amps now have rhigh source resistors, and each sink reference has the same drop, so the sink ratio holds. A1's sinks drop 0.15 V at tt (5 ib in units of ib, 150 kOhm a unit), and A2's 0.1 V (3 ib, 800 kOhm for each ib). A1's tail went from 4 ib to 8 ib, and its sinks to 5 ib, so the summing branch still carries ib. The follower it no longer has paid for the extra 4 ib.

- With 80 kOhm nulling resistors the whole IP's calibration transient slowed to a crawl at tt (35 us of 117 us after 9 minutes). From 28 us, out, gn1, X and even vcm oscillated at 12.8 MHz (out from 0.9 to 2.1 V), while A1's output pair still carried 0.4 mA on its way up from power-up (scratch copy of the trim bench's transient, tt, to 29 us). At that current the output pair and the nulling resistor close a local loop through the gate capacitance, and the loop's gain grows with gm_out Rz. With 20 kOhm the same transient settled cleanly. We swept the resistor and Cc in copies of the stability bench at ff_hot and of the transient at tt:

| Rz | Cc a side | Output pair | Filter loop at ff_hot, quiescent | Power-up transient at tt |
|---|---|---|---|---|
| 80 kOhm | 8 pF | 5 uA | 70.3 deg | oscillates |
| 30 kOhm | 8 pF | 5 uA | 44.5 deg | |
| 30 kOhm | 12 pF | 5 uA | 53.5 deg | |
| 40 kOhm | 8 pF | 10 uA | 64.5 deg | oscillates |
| 30 kOhm | 8 pF | 10 uA | 58.6 deg | settles |
| 30 kOhm | 16 pF | 5 uA | 60.1 deg | settles |
| 20 kOhm | 16 pF | 5 uA | 52.6 deg | settles |
| 40 kOhm | 16 pF | 5 uA | 67.1 deg | settles |

- 40 kOhm and 16 pF settled at tt and ff_hot, but the calibration transient at the crossing ff, wcs, 3.6 V, 0 C crawled again (40 us in 23 minutes, `make crossings`). From 10 us, out swung from 0.5 to 1.5 V and vcm from 1.6 to 2.2 V, while the output pair carried 1.5 to 2.7 mA (copy of that transient to 12 us). The pair carries that current because A1's folding sinks still charge their gates then: their bias node nb rises from 0.63 V at 8 us to 1.07 V at 16 us, so the input pair's current lifts gn1 to 1.8 V while gp1 sits at 1.2 V. With more gm in the pair the local loop through Rz loses its margin. In copies of that transient to 16 us, 25 kOhm with 24 pF oscillated, while 20 kOhm and 15 kOhm settled. In copies of the stability bench at ff_hot the filter loop had 65.1, 61.0 and 56.8 degrees at 25, 20 and 15 kOhm with 24 pF a side (build/run/xsH to xsJ, vH to vJ).
- A1 now has 20 kOhm and 24 pF a side (24 cap_cmim units, about 32,000 um2). The slow start of nb, and the power-up current of up to 2.7 mA for some tens of microseconds that it causes, are left open.
- I_X is set by the translinear loops of bril_bias against A2's class-AB devices, and the smallest devices there were 1.9/2 um (XRAB2N) and 5/2 um (XMABN), so sigma(I_X) was about 7%. XRAB2N, XRAB2P and A2's XMABN, XMABP and XMFN now have three times their W and L, which keeps their current density and their Vgs. I_X moved from 10.16 to 9.91 nA at tt (ccii bench).
- With 0.8 uA into ibias the step bench missed both of its rows at ff_hot, 53.97 mV of X excursion and a slope ratio of 0.892 (build/run/s0_step_ff_08), while stability kept 68.3 degrees in the CCII- loop (build/run/base_stability_ff_hot_0.8). The two rows have different causes.
- The X excursion peaks about 18 us into an edge, not at its end, and the back edges are worst (53.97 and 53.15 mV against 43.6 and 28.0 mV, scratch copy of the step bench at code 25, ff_hot, 0.8 uA). At the start of an edge the gate of the conducting X device must move by n Vt ln(I_end/I_start) while its current is still near I_X, and on a back edge that device starts below I_X. A2 drives about 17 pF there (8 pF of compensation and the gate capacitance of MN1 and MN2), so the X error goes as 1/(gm_A2 I_X). Both follow ibias.
- The slope ratio did not come from the transient at all. At code 25 the first edge's peak slope was 606.8 V/s at 0.8 uA and 606.6 V/s at 1.0 uA (same scratch deck), but tau comes from .ac, where the 32:1 mirrors add a pole that raises fc by about fc/f_m. f_m follows I_X: 1.62 kHz at 0.8 uA against 2.12 kHz at 1.0 uA (ccii bench, ff_hot). In a copy with the X-pair reference 25% stronger, I_X was 11.95 nA at 0.8 uA and the ratio rose to 0.918, exactly the change of tau, while a copy with A2's bias 25% higher and I_X at 6.78 nA fell to 0.880. The ratio needs f_m of about 2 kHz at 0.8 uA, that is I_X of about 9.7 nA at ff_hot.
- We tried to make I_X follow ibias less closely, so that 0.8 uA and 1.2 uA both stay within the 7.5 to 12.5 nA of ccii_ix. An rppd resistor in the sources of A2's class-AB devices (about 18 mV) gave I_X of 9.86, 11.49 and 12.86 nA at 0.8, 1.0 and 1.2 uA at ff_hot, but the CCII- loop with 1.2 uA out of X fell from 59.8 to 53.1 degrees at ff_hot with 1.2 uA into ibias, because the degenerated pair weakens the coupling of gn to gp. A Widlar resistor in each X-pair reference stack (rppd, 0.5 um by 962 to 1924 um) brought the exponent of I_X against ibias down to 0.55 to 0.7, but then the ccii deck's operating point failed gmin and source stepping at ss_cold, and the transient operating point left the current transfer at -32.7 dB instead of -30.1 dB (scratch copies of the ccii bench). Neither went in.
- The fix keeps I_X proportional to ibias and raises both terms. A2 runs at 188 nA (1.5 times), its sink resistors shrink by the same factor so that they still drop 0.1 V, and its compensation grows from 16 to 20 pF. The X-pair reference grows by 1.34 times to give I_X of 12.1, 11.9 and 12.4 nA at tt, ss_cold and ff_hot (ccii bench). In scratch copies at ff_hot, 0.8 uA gave 42.1 mV and 0.904, and 1.2 uA kept 59.9 degrees in the CCII- loop, as much as the old A2 kept there. With 1.2 uA into ibias, I_X is about 14.6 nA and misses the 12.5 nA of the ccii_ix stretch row. The final figures at both ends are in doc/crossings.md, section Bias range.
- The larger I_X raised the mirrors' noise at tt from 6.10 to 6.72 uVrms, and the output noise from 8.56 to 8.95 uVrms (trim bench, tt, build/run/o_trim_tt_1).
- The record at both ends of the bias range (`make bias-range`, 2026-12-25, commit 674bc3c, doc/crossings.md) met every row at every corner but the 8 uVrms stretch row. The tightest figures are the slope ratio at ff_hot with 0.8 uA (0.907 against 0.9), the CCII- loop at ff_hot with 1.2 uA (59.9 degrees) and the filter loop at ff_hot with 0.8 uA (60.2 degrees). The X excursion stays at 42.2 mV or less. The noise at tt is 8.21 uVrms with 0.8 uA and 9.07 with 1.2 uA, because I_X, and with it the mirrors' noise, follows ibias.

## Op-amp noise
The 8 uVrms stretch row at tt (noise_typical_8uv) was missed at 8.56 uVrms, with A2 at 3.75 and A1 at 3.26 uVrms of it after the power-up repair (trim bench, tt, build/run/s1_tt). Each attempt below gives the noise split of the trim bench at tt unless it names another run.

A1:
1. The input pair ran at 1.4 uA a device with W/L of 10 a device (30 a side), in moderate inversion at about half the gm over current of weak inversion. Six devices of 100/5 um a side instead of three of 100/10 um give W/L of 120 in the same 3000 um2, so flicker and offset stay, and gm rises by about 45% at the same 8 ib. A1's share fell from 3.26 to 2.50 uVrms and the total from 8.59 to 8.21 uVrms (held-code noise at code 14, build/scratch/held_a1w_tt; the trim bench at tt then gave 8.21 uVrms, build/run/a1_tt). The crossover rose with gm, and the filter loop's margin at ff_hot fell from 61.0 to 57.6 degrees with 20 kOhm nulling resistors (stability bench, ff_hot, build/run/a1w_stab_ff_hot). 25 kOhm brought it to 62.9 degrees (build/run/a1w25_stab_ff_hot), which the start-up hold allows, and the power-up at ff, wcs, 3.6 V, 0 C stayed clean (power-up bench, build/run/a1w25_pu_ffw). The noise at ss_cold and ff_hot is 7.49 and 9.21 uVrms (build/run/a1_ss_cold, a1_ff_hot).

A2:
2. The repair of the bias range (Op-amp and CCII- loop) raised I_X by about a fifth, and with it the output mirrors' share from 6.10 to 6.72 uVrms. With A1's attempt the whole IP gives 8.62 uVrms at code 14 (held-code noise, tt, build/scratch/held_m_tt), with A2 at 3.62 uVrms, 2.94 of it from its input pair (flicker), 0.65 from each set of sink resistors and 0.60 from each set of sinks. Twice the input pair's area (six devices of 100/10 um a side) gave 8.47 uVrms with A2 at 3.22 (build/scratch/held_a2x2_tt). The summing mirror then showed next (0.74 uVrms a device). It was not taken over, because the larger gate adds about 4.6 pF on X and its effect on the CCII- loop was not simulated.
3. Four times the area (twelve devices a side) left the held deck's operating point in a wrong state, with the bias devices of A2 reading volts of noise (build/scratch/held_a2x4_tt). Even with a clean operating point, the input pair at a quarter of its flicker power would leave about 8.2 uVrms.

The row is out of reach with the present I_X. The mirrors take 6.72 of the 8 uVrms, which leaves 4.3 uVrms for the rest, and the resistors and vcm alone take 3.0 of it, so A1, A2 and the other devices together would need 3.1 uVrms against 3.7 with both attempts above. The best figure is 8.21 uVrms at tt, before the bias-range repair (trim bench, build/run/a1_tt), and the noise of the final design is the CI figure in README.

## Drawn op-amps
Both op-amps are drawn by KLayout scripts from the kit's PCells, each leaf as its own cell: A2 (layout/opamp_ccii.py) with its Miller cell (layout/miller_ccii.py), and A1 (layout/opamp.py) with its Miller cell (layout/miller.py) and output pair (layout/outpair.py). Every bench of the whole IP simulates them extracted, and each op-amp has a configuration of its own with its loop's margin and its offset.

- A2 (396.0 by 126.9 um) is drawn as rows of abutted 10 um devices, each row with its tap below it and Metal2 tracks over the active area. Every net runs on Metal2 to Metal3 trunks at the right edge, where the ports are labelled. The seven source resistors lie along the bottom as straight rhigh strips. Above them three NMOS rows hold the twelve folding sinks and the two bias-reference stacks on a three-by-five grid, placed point-symmetrically about its centre so that the sinks of na, the sinks of gn and their references share one centroid. The class-AB NMOS pair fills the centre site. The input pair is interdigitated in two-finger units over two rows with complementary patterns, so both sides' centroids share x and lie a fifteenth of a row pitch apart in y, since 15 units a side can't be split evenly between two rows. The summing mirror's halves are mirror images about a shared vdd strip, and the tail and bias units share one row.
- A1 (285.7 by 165.9 um) has seven rows over a resistor block. From the top come the tail row, the summing mirror, three rows of the input pair in their own NWell on tail (ABBA, BAAB, ABBA), and two rows of sink stacks. The M3 and M4 sinks share one centroid over the two sink rows, the sink reference sits at the centre of the first row between the start-up hold's two sink copies, and the tail reference at the centre of the second. The fourteen rhigh units sit at the bottom, the s3 and s4 groups on one centroid, with the small devices of the class-AB control and the start-up hold beside them. Each terminal rises on Metal2 into a channel above its row, where every net has one Metal3 track, and Metal2 spines on the left join the channels and the taps.
- The Miller cells are arrays of cap_cmim units, the two banks of a cell side by side and mirrored about their common plate, so that gp and gn see the same surroundings. A1's nulling resistors are straight rhigh strips of 25.09 kOhm. The extracted banks carry 0.27 to 0.28% of wiring capacitance on top of their 10.02 and 24.05 pF. A1's output pair is two devices under three full-width Metal3 plates for vdd, out and vss, since it carries milliamperes at power-up.
- Dummies (finding S6 of the review): every matched unit is a diffusion of its own, 1.2 to 2 um from its neighbours, and every row starts and ends in a dummy of the same drawing, so no matched unit sits at an open end. A series stack is one unit whose ends are signal nets (na or gn, s3 or s4, ma or gp). A dummy abutted there would be a device with its bulk on another net, which LVS keeps, so the stacks end without one, alike in every unit. The input pairs' dummies have gate, source, drain and well on tail, and LVS drops them.
- Each resistor is one rhigh PCell of the schematic's length, so no segment or bend changes its value, and the extracted netlists carry the schematic's l and w.
- The op-amp configurations' loop benches (benches/opamp_ccii.sp, benches/opamp.sp) are the two halves of the stability bench. With the op-amp extracted and its Miller cell still from its schematic, A2's least margin went from 65.2 to 62.9 degrees (ff_hot, -1.2 uA out of X) and A1's from 62.94 to 62.55 degrees (ff_hot, out at mid-supply). A1's bench first ran with the schematic core, whose operating point at ss_cold failed every stepping method and fell back to a transient one with out at -0.29 V, so the deck carries a .nodeset of out, s and x at mid-supply, and the configuration now extracts the core as well.
- The input-referred offsets over 20 fixed-seed mismatch samples at tt are, as mean plus and minus three sigma, -0.43 to 0.42 mV for A1 (sigma 0.14 mV) and -0.48 to 0.55 mV for A2 (sigma 0.17 mV), extracted (`signoff sim signoff/bril_opamp.toml opamp_offset --corner tt` and the same for opamp_ccii_offset, 2026-12-25). The schematics give -0.69 to 0.71 mV (sigma 0.23 mV) and -0.54 to 0.40 mV (sigma 0.16 mV) with the same seeds. The extracted netlist lists its devices in another order, so the same seed draws other values, and 20 samples leave each sigma uncertain by about 16%. The offset rows of both configurations hold each op-amp at 5 mV, the share of the specification's 20 mV of output offset that reaches the output doubled.
- The planted fault ccii_compensation tied the Miller banks' common plate to X in the schematic only. With the Miller cell simulated from its layout that patch would no longer change what is simulated, so it now makes the same slip in the schematic and in the layout script, LVS still matches, and it moved to A2's configuration, where the short loop bench catches it. In a patched copy pm_ccii fell to -50.75, 26.61 and 7.21 degrees at ff_hot (0, +1.2 and -1.2 uA), and the whole configuration ended in SIGNOFF PASS with both of its faults caught (`signoff run signoff/bril_opamp_ccii.toml`, 2026-12-25). The stability bench of the whole IP no longer reruns for it, which saves about 15 core-minutes of CI.
- Every row of bril at tt, with the op-amps from their schematics (CI run of 2026-12-25 on commit 5020e22) and extracted (CI run of 2026-12-25 on commit df0c23d), the core extracted in both. Rows that did not move (function, codes and cycles, supply current, the controller, the flow and the measurement checks) are left out.

| Row | Op-amps schematic | Op-amps extracted |
|---|---|---|
| cutoff after trim | 98.63 Hz | 98.69 Hz |
| cutoff after trim, 20 samples | 98.30 to 101.79 Hz | 97.52 to 102.76 Hz |
| output noise | 8.624 uVrms | 8.593 uVrms |
| noise advantage | 3.78 dB | 3.81 dB |
| THD | -65.22 dB | -65.19 dB |
| untrimmed offset, mean +- 3 sigma of 30 samples | -2.83 to 0.51 mV | -2.16 to 0.42 mV |
| filter loop margin | 78.7 to 80.0 deg | 78.1 to 79.4 deg |
| CCII- loop margin | 67.7 to 79.8 deg | 66.1 to 79.7 deg |
| X excursion | 31.3 mV | 30.6 mV |
| slope ratio | 0.935 to 0.966 | 0.937 to 0.968 |
| supply current with en low | 0.0136 uA | 0.0155 uA |
| return after en rises | 1.20 ms | 1.25 ms |
| power-up surge | 0.179 mA | 0.184 mA |
| I_X | 12.11 nA | 11.96 nA |
| mirror pole | 3.27 kHz | 3.23 kHz |
| model cutoff, model step | 0.020%, 2.09% | 0.021%, 2.30% |

- The mismatch rows moved more than the others. The extracted netlists list their devices in another order, so the same seeds draw other values for every device after them, and we did not separate that from any effect of the layout.

## Power-up
- A1's output pair carried up to 1.6 mA during power-up (largest 1 us mean of the vdd current 1.597 mA at 10.5 us, scratch copy of the trim transient at tt to 60 us, build/scratch/base_tt). The folding sinks' gates (nb, about 8 pF of long devices) charge from a single ib, so nb reached only 0.92 V of its 1.05 V at 10 us, while the tail, mirrored from ib, was already at 8 ib. The input pair then lifted gn1 to 1.83 V with gp1 at 0.98 V, both output devices conducted, and the Miller capacitors held that state for about 30 us. That current is what closed the local loop through the nulling resistors in the earlier oscillations.
- We first mirrored the tail from a copy of a sink unit at nb (XMTR and XMTD), so that the pair can never carry more than the sinks take. The surge fell to 0.49 mA at 9.2 us (build/scratch/ptail_tt). What remained came from out following vcm up through the supply ramp: the Miller capacitors lifted gn1 with out, and the weak sinks could not pull it back.
- A start-up hold then keeps both output-pair gates off until a copy of two sink units carries more than one ib, that is until the sinks carry half their current. Clamping only gp1 and gn1 made the two clamps conduct into each other through the class-AB device XMABN, 0.1 mA for the whole hold (build/scratch/hold_tt), so the hold clamps vabn and vabp as well, as the power-down does. The hold releases at 13 us at tt, and out then settles without a turn of more than 5 mV beyond the first overshoot (build/scratch/hold2_tt, power-up bench at tt).
- With the hold the largest 1 us mean of the vdd current over the whole trim transient is 0.181, 0.094 and 0.140 mA at tt, ss_cold and ff_hot (trim bench, build/run/s1_*), and the largest values fall in the calibration, not the power-up. The hold and the tail reference draw 2 uA more, the supply current at tt is 67.1 uA, and out returns within 10 mV 1.44 ms after en rises instead of 1.12 ms, because A1 is held while nb charges again.
- In the first clean-clone CI run with the hold, the held deck of one trim mismatch sample (tt, sample 10) failed its operating point in dynamic gmin, true gmin and source stepping, and ngspice fell back to a transient operating point with A2's class-AB bias vabp2 at 2.73 V instead of 1.94 V. The trim command's same-draw check caught it. The hold and its inverter are two high-gain nodes that start from a wrong guess. The held deck now sets a .nodeset with the hold released, and the same deck then converged in dynamic gmin stepping with vabp2 at 1.94195 V against 1.94191 V in the transient (copy of that sample's run folder).
- The clean-clone CI run of 1ee5644 failed the same way on another sample (tt, sample 11): gmin and source stepping failed, and ngspice's transient operating point, which runs for 10 us, left vabp2 at 2.590 V against 1.906 V, since A2's X-pair reference charges its large diode devices on 28 nA. Fixed guesses for vabp2 and vabn2 mended that sample but broke samples 6 and 15. The held deck now also guesses the three mismatch probes (ibias, vabp2, pref) at the levels on which the transient settled. With that guess the operating points of all 23 held decks of that run (three corners, 20 samples) converged without the fallback, every probe within 0.03 mV of its transient level (copies of the run folders, operating point only). A guess is only a starting point, so the same-draw check still compares the held circuit's own solution.
- The power-up at the 16 crossings, and the stability and power-up benches with A1's nulling resistors at 0.75 and 1.25 times 25 kOhm, ran again on the design with the bias-range repair (`make powerup-records`, 2026-12-25, commit 674bc3c, doc/crossings.md). The largest 1 us mean of the vdd current is 0.111 to 0.233 mA over the crossings, the highest at ff, wcs, 3.6 V, 70 C, and no node turns more than 29 times after 10 us, so none oscillates. With 18.75 kOhm the filter loop keeps 56.3 degrees at ff_hot, and with 31.25 kOhm 69.4, so the nulling resistor no longer sits in a narrow window.

## Calibration chain
- The first comparator (mirror-loaded first stage into a common-source second stage) did not resolve +3 mV within 2 us, because its high-impedance node carried the large second-stage gate and slewed 1.2 V on tens of nA. It now uses diode loads and a push-pull mirror output, so only the small output node is high impedance.
- The threshold divider gave 0.6170 vdd instead of 0.6207, about -1% of tau, because a 1.1 kOhm top switch sat against 4 kOhm units with no switch at the bottom. The units are now 8 kOhm, with a 20 um top PMOS and a bottom NMOS sized to 18/11 of its resistance so that the two cancel in the ratio.
- The replica's segment faces C_r with its switch end, so that the trim switches swing over 0 to 2 V as near vcm in the filter, and opening the charge switch shares no segment charge onto C_r.
- At code 14 the replica's tau is 4.046 us (replica bench, tt), 1.7% over 3.979 us, from C_r's real value, its parasitics and the charge switch. With the threshold aiming at 4.12 us the SAR ends at code 15 at tt. The trim bench's fc decides whether the threshold moves.
- In the Icarus order test, `$isunknown` on a concatenation reported unknowns with every bit known (Icarus 13), so the test uses a reduction-XOR check. A reset given at its declaration made no negedge, so the asynchronous reset never fired; the test drives it after 1 ns.

- The trim switches were widened for THD, and with the extracted core the codes rose to 16 at tt, 5 at ss_cold and 31 at ff_hot (powerdown bench, every corner), so ff_hot sat on the end of the range. The replica bench at the 16 crossings of the specification's ranges showed that the code depends on the passives alone: wcs gives codes 5.1 to 5.9 and bcs 31.3 to 32.3, a ratio of 1.51 in RC, whatever the transistors, supply and temperature (replica bench at every crossing, code interpolated between codes 0 and 31). Segments of (48 + code) units span only 1.65, so no threshold could keep two codes at each end. The segment is now (42 + code) units of 4.66 kOhm, 1.74 in span, and the replica bench gives codes of about 14.0 at tt, 3.9 at ss_wcs_3v0_70c and 27.4 at ff_bcs_3v6_0c, the two extremes. The LSB grows from 1.6 to 2.2% at the wcs end.

- With the segments of 42 + code units the trimmed cutoff is 99.75, 100.25 and 102.06 Hz at tt, ss_cold and ff_hot, at codes 14, 4 and 26, and the 20 mismatch samples span 99.2 to 102.5 Hz at ss_cold and 99.9 to 103.9 Hz at ff_hot (`make records`). The threshold was left where it was, because tt already lands within 0.3% of 100 Hz. The mirror pole is 2.58, 2.92 and 2.12 kHz (ccii bench, tt, ss_cold and ff_hot), and it raises the cutoff by about fc/f_m, 3.9, 3.4 and 4.7%. That corner spread was not narrowed. The pole follows A2's bandwidth, and A2's compensation went from 12 to 16 pF to hold the CCII- loop's margin with 1.2 uA out of X, so a faster A2 would cost that margin. One ff_hot sample at 103.9 Hz misses the 3% stretch row.

## Power-down
- With en low, vcm floated between the two open power switches of bril_vcm, and with it the gates of both op-amps' input pairs. The en-low operating point of the whole IP with the code held put it at 0.30 V at tt and 3.08 V at ff_hot (scratch deck), and in the first powerdown run it fell from 1.65 V to 0.67 V within the 0.5 ms of power-down and was still moving (powerdown bench, tt, schematic). A 1 um by 1 um NMOS (XMZ) now holds vcm at vss. It sits after the divider in the netlist, so the divider keeps its mismatch draws.
- icmp, between the comparator's open input switch and the bias mirror, rose 0.17 V above vdd when en fell, coupled from the mirror gate (scratch transient with the code held, ff_hot). A 1 um by 1 um PMOS (XMPDI) in the comparator now holds it at vdd whenever the comparator is off. Both of its ends are at vdd then, so it carries no current with en high.
- The output-stage gates (gp, gn), the class-AB bias nodes (vabp, vabn) and ib of both op-amps were already held by the first cut's switches. In the same scratch transient they lie within 10 mV of their rails about 1 us after en falls, at ff_hot and ss_cold. The remaining inner nodes of bril_opamp either are diode-connected (nb, ma) or drive no gate (na, tail, fb), so bril_opamp needs no clamp of its own.
- The supply current decays for a while after en falls, from 1.96 uA 1 us after the edge to 63 nA after 50 us and 8.5 nA after 300 us (powerdown bench, tt, schematic). The bench therefore averages over the last 0.2 ms of the 0.5 ms power-down.
- The first cut let en fall at 5 ms, when out was still 3.6 to 6.7 mV short of the level that it settles to after calibration (powerdown bench, every corner), so the return was judged against a moving level. Calibration leaves out about 0.1 V low, and en now falls at 8 ms, about 5 tau after done.
- The first cut of the bench ended 1.5 ms after en rose, and its return scan read the length of that window for a filter that never came back, so it could pass one. The record now runs 8.5 ms past the rising edge, half a millisecond past the 8 ms bound of the row, and the code is compared during power-down as well as at the end.
- rshunt returns every node to ground, which is vss in this bench. It does not hide a floating node's current here: the en-low operating point gave 6.1 nA with ground at vss and 3.3 nA with ground at mid-supply (scratch deck, tt), and the shunt itself carries at most 1.3 nA.
- The filter's return error comes from X. With en low, Rin, Rf and the load leave X near 1.1 V, and A2 takes about 100 us to bring it back to vcm, while the mirrors put their share of that current on C. out then lies about 20 mV below its old level and returns with tau (scratch transient, tt and ff_hot).

## Simulation
- The operating point of the whole IP failed in gmin stepping, true gmin stepping and source stepping, although the filter alone and the calibration chain alone converged. ngspice's fallback transient operating point then started from zero with full supplies and left the integrator railed, so .ac and .noise ran about a wrong point. Node sets taken from the end of the calibration transient made it worse. With `rshunt=1e12` in every simulation the operating point converges by dynamic gmin stepping in under a minute. With ground at vss, however, that shunt leaked a few nA into X from the thousand nodes of the resistor arrays, and moved the output offset by about 3 mV (offset bench of the first landing, tt: +1.95 mV with 1e12, -1.09 mV with 1e14). With 1e14 the trim bench's operating point at tt fell back to a failing transient operating point, and at ff_hot it settled in a wrong state (vcm 25 mV off the transient's).
- The benches that measure about an operating point (offset, thd, step, stability, ccii and the trim command's held deck) now put ground at mid-supply, so each shunt returns its node to about the level at which it sits, and the arrays leak almost nothing. The calibration transient keeps ground at vss, because the controller's bridges refer to it. We checked each row by running the same deck again with `rshunt=1e15`, at tt, and compared the shift with a tenth of the row's margin.

| Row | Figure with 1e12 | With 1e15 | Shift | Tenth of the margin |
|---|---|---|---|---|
| offset_untrimmed (nominal) | -1.035 mV | -1.109 mV | 0.074 mV | 1.7 mV |
| thd (code 0) | -65.03 dB | -65.00 dB | 0.02 dB | 1.5 dB |
| virtual_ground (code 14) | 38.25 mV | 38.25 mV | 0.01 mV | 1.2 mV |
| no_clipping (code 14, worst edge) | 0.9409 | 0.9399 | 0.0010 | 0.0041 |
| cutoff_trimmed (code 16) | 100.53 Hz | 100.65 Hz | 0.12 Hz | 0.25 Hz (stretch row) |
| noise_typical (code 16) | 9.807 uVrms | 9.781 uVrms | 0.026 uVrms | 0.019 uVrms |
| supply_current | 64.91 uA | 64.90 uA | 0.004 uA | 9.5 uA |
| pm_filter, pm_ccii at out = mid +- 1 V | 63.78, 47.19, 73.12, 54.34 deg | 63.78, 47.20, 73.12, 54.32 deg | 0.02 deg | 0.5 deg at a 60 degree margin |

- Runs: offset, thd, step and stability at tt with their signoff run's deck, then the same deck with the shunt changed (build/run/l4_* against l4x_*, l4n_step against l4p_step for the step rows, trim_tt's held deck against l4x_trim). Every figure is from the op-amp of the first landing with the extracted core, before the compensation change.
- What stays: the shunt of 1e12, for the operating points. Two figures were not settled by the check. With 1e15 the stability bench's quiescent operating point converged into a wrong state (out 1.3 V below mid-supply), so the quiescent margins were compared only through the two full-scale points. The noise moved by 0.026 uVrms against a tenth of a margin of 0.19 uVrms then. On the final circuit the noise at tt is 8.56 uVrms, so a tenth of its margin is 0.145 uVrms (trim bench, tt, `make records`). The ccii bench sets `rshunt=1e15` in its own deck, because there, with Z and the far ends held by sources, the shunt moved I_X from 10.16 to 10.44 nA (ccii bench, tt), more than a tenth of its margin. That deck converges without help.
- The ccii bench's third operating point, with 100 nA drawn out of X, failed dynamic gmin, true gmin and source stepping at ss_cold with the deck's `rshunt=1e15`, and the bench printed a P ratio of 1.0 (ccii bench, ss_cold). The deck now takes both ratios from DC sweeps that start at the quiescent point, so each forced point starts from a converged one, and ss_cold gives 31.998 with tt unchanged.
- The first `make crossings` stopped after its trim and stability runs, because a bench that prints several values of a figure prints them as a range (low..high), which the script could not read. It now reads ranges, and its short benches run in parallel, each in its own folder. The record says which benches it read from that first run's logs.
- The 8 uVrms stretch row (8.56 uVrms at tt) was listed in signoff/pending, and the CI run failed with 'nothing fails under the pending row: remove the row', because a stretch row gates nothing (second CI run of 2026-12-24). The list holds only rows that fail, so the missed stretch rows are recorded in README's results and here instead.
- ngspice's integrated noise summary gave 450 uV for single devices of A1 in a filter whose total is 9.8 uV, while each device's spectrum was right and the spectra added up to the total. The trim command integrates the device spectra itself and checks that they add up to the total spectrum at every frequency.
- The class-AB loop of A2 starts slowly at 10 nA, and X and the output are still settling 100 us after calibration. The trim command therefore compares its two runs on vcm and the bias pin, which settle within the transient and move with mismatch.
- The first phase margins of the stability bench took 180 degrees plus the loop phase at crossover as it came. A loop whose phase had wrapped past -180 degrees then read 332 degrees and passed; the planted compensation fault showed it (stability bench, tt). The margin is now folded into -180 to 180 degrees, and a loop of known margin (51.92 degrees) checks the measurement at every corner.
- In the trim command's held run, `unset keepopinfo` after the noise analysis crashed ngspice 45 (segmentation fault, trim bench, tt). The option is now left set.
- ngspice's `print all` on the noise plots wrote a column table rather than one vector a line, so the noise figures could not be read (trim bench, tt). The command uses `print line all`.
- The bench timer took a run's start from the oldest file in its folder, and followed the co-simulation's link to build/rtl/bril_ctrl.vvp, which is built before the run starts. It also counted a fault's own log, whose time spans the runs of the patched copy below it. Both inflated the totals of the CI runs of 2026-12-24: the power-down bench read 1207 s for a run of 328 s, and the sum 210 core-minutes where the runs took 148 (timer run again on the same folders). It now skips links and folders that hold other runs.
- In the CI runs of 2026-12-24, signoff gave each of the three planted faults of signoff/bril.toml two workers, so the stability bench of the compensation fault ran its corners two and one, about 700 s in all. Each operating point of the stability bench took about 50 s at ff_hot, all of it in the operating point (an .ac of 120 points added under a second, scratch deck), and the bench solved three per point: one for each probe run and one to print the output level. The level now comes from the voltage-probe run's operating point, kept by keepopinfo.
- The power-down deck calibrated the whole IP once more at each corner, and about three quarters of its 12,000 time points lay in that calibration (CI run of 2026-12-24, tt). Its runs started last among the benches and ended the sign-off run. The trim command's corner transient now goes on into the power-down and its return, with the clock a burst of 120 cycles, so the IP calibrates once a corner. Its mismatch probes are read before en falls, and the power-down deck is gone.
- With these changes CI on a clean clone took 27 minutes on 8 cores and 162 core-minutes (commit 5232e63), against 30.4 and 32.6 minutes for the two runs before the power-down moved into the trim command (commits c6332d1 and 0ec31e0, the second on a machine that ran every bench about a fifth slower).
- KLU ran the whole IP's calibration transient about an eighth faster at tt (6.0 against 6.8 minutes, scratch run of the trim bench's deck), with the same code. In the trim bench, however, one mismatch sample of the calibration deck stopped with 'timestep too small' at 148 ns and another ran ten times longer than with the default solver (trim bench, tt, samples 1 and 2). The transient keeps the default solver.
- The stability and step benches reused one measure name at every operating point and code. A failed meas keeps its earlier value in ngspice, so a point whose crossing was not found could have printed the previous point's margin, had signoff not failed the run on the failed measure. Each point and code now has measures of its own, and the bias-range record ran both benches with the new names at every corner (2026-12-25).
- The bias-range record first listed noise_typical as missed at ff_hot with 1.2 uA (10.13 uVrms), because signoff's sim prints a verdict at whatever corner it is asked for. The record now judges a row only at the corners that the row names and gives the figure elsewhere without a margin.
- The first clean-clone CI with the drawn op-amps (commit 42993ae) was green in 26 minutes but printed 221 core-minutes of bench time. The three block configurations each ran on every core beside the whole IP's, so up to 32 runs shared 8 cores and each run's time stretched (the trim runs by a quarter). `make signoff` now runs the block configurations one after another on one core and the whole IP on the others, and the next two runs printed 194 and 170 core-minutes (commits df0c23d and c02e305). A2's offset deck also loads X with two resistors of the arrays' value instead of the arrays, which gave the same 20 offsets with fewer nodes to solve.

## Controller
- The reset test found gclk unknown with the clock held high since power-up. The clock-gate latch had never been transparent, so gclk = clk & latch stayed X through reset. The latch is now transparent while rst_n is low as well, when its enable is low, which gives gclk low in reset. A latch cleared by reset was tried first, but the co-simulation holds rst_n low from time zero with no edge, and a cleared latch then gave the sequence no gated edge to reset on (controller reset test and a short co-simulation deck, which gave done at 82.5 us as before).
- The self-checking bench found that the sequence ran on for the two synchronizer cycles after en fell, while cal_en had already turned the comparator off. A charge could start and a bit could be decided against the disabled comparator. With en falling in the hold of the last bit, calibration ended with done high and bit 0 cleared (code 20 instead of 21), and did not restart when en returned. The park condition now reads en itself as well as its synchronized copy, and the sequence with en high is unchanged. Like any asynchronous input, en falling within a setup time of a gated edge can leave that edge half taken. The next edge parks the sequence, so the case that remains is en falling within a setup window of the last decision, which can leave done high with a bit read from a comparator that was turning off.
- An en pulse that no clock edge sees (shorter than a cycle, or while the clock is stopped) drops cal_en briefly and is otherwise not noticed, and a pulse that exactly one edge sees gives a one-cycle cal_en pulse before the restart. The bench does not test either case.
- In synthesis the clock gate is the kit's sg13g2_lgcp_1, which has no reset. To match the behavioural latch, which is transparent in reset, the cell's clock is clk AND rst_n, so that its latch takes the low enable in reset and gclk stays low when rst_n rises with the clock high. The routed netlist passes the controller's bench and reset test with the kit's cell models (flow bench).
- en falling within a setup time of the edge that decides the last bit could leave done high with a bit read from a comparator that was turning off (design review S3). The sequence parked on en itself as well as its synchronized copy, and cal_en was comparator_on AND en, so the deciding edge acted on an asynchronous input. en is now read by its synchronizer alone, and the sequence, cal_en and done see it two cycles late. The comparator's bias still dies with the en pin, so until the edge that parks the sequence the steps may read a comparator without bias. Those bits are taken again after the restart. The last decision counts only once the synchronizer shows en still high on the edge after it, which it does on the third edge (state CONFIRM), so done rises four cycles after the last decision and calibration takes 83 cycles instead of 80 (trim bench, tt, run of 2026-12-24 in build/run/trim_tt, which gave code 14, 99.75 Hz and no transitions after done).
- The model's comparator followed cal_en alone, so it went low with en and no decision on a dying comparator could show. Its bias now follows the en pin, and with en low and cal_en still high its output is drawn at random. In a zero-delay simulation the old RTL read en at the deciding edge itself and was never caught, so the model lets en reach the controller late by EN_SETUP, the flops' setup window widened to 100 ns in the controller bench so that a 50 ns sweep lands in it.
- The controller bench sweeps en's fall in 50 ns steps from 1025 ns before the last decision to 1025 ns after it, at codes 21 and 10, 84 points in all. On the old RTL with the new model and bench, 4 points failed: en falling 25 and 75 ns before the edge gave done with the last bit decided after en fell, and two of the four ended at codes 20 and 11 (scratch copy under /tmp, not kept). With EN_SETUP at 0 the same run passed every point. The new RTL passes all 84 (`make ctrl`, and the routed netlist in `make flow`). It parks and calibrates again when en falls up to 875 ns after the decision, and from 925 ns on done rises with the right code.
- cal_en is now a register, so with en low and the clock stopped before the park edge the comparator and divider stay on until the clock returns. An en pulse that no clock edge sees no longer drops cal_en, but it still takes the comparator's bias away for its length, so a last decision taken during it still counts. Neither case was simulated.

## Controller flow
- The flow's port buffering put a buffer on the gclk output, and the clock tree builder then took the gated net as already built and skipped it (CTS-0105), which left 22 registers without a tree. Only inputs are buffered now (`BUFFER_PORTS_ARGS = -inputs`).
- The flow reads the synthesis clock period from the SDC's text and understands only `set clk_period N` or a literal `-period`. With `set period` ABC got a target of 0 ps, although the figures came out the same.
- The flow leaves 2 Ohm a via in the routed database. The timing script puts back the technology LEF's values (Via1 to Via4 20 Ohm, TopVia1 4, TopVia2 2.2 Ohm) before extraction, and scales the capacitance by 1.12 at slow and 0.88 at fast.
- With the platform's own routing tracks, global and detailed routing took 159 s; with 0.48 um by 0.42 um tracks on Metal1 to Metal5 and a layer adjustment of 0.3 they took 65 s.
- The kit's run_drc.py exits 1 on markers as well as on failures, so the flow script counts the markers itself and fails if no marker database is written. The density rules are left out, because a lone block has no fill.
- The kit's Liberty (revision 0.1.4) differs from the flow platform's copy (0.1.3). The flow uses the kit's. sg13g2_lgcp_1 is marked dont_use there, but the instantiated cell is kept.

## Model
- The model takes every parameter from simulations of the blocks at its corner, in the model bench. Its filter tau is linear in the code, as the segments are (the fit misses the cutoff at codes 0, 16 and 31 by 0.10 to 0.14%), and so is its replica tau, taken from the time at which C_r reaches the divider's level in one long charge. The comparator adds the trip offset of a DC sweep and the delay of a 10 mV step.
- The fast step of the first cut (2 V in 1 us at code 0) read a peak output slope of 7.6 V/ms, five times the linear response, because out rings for about 10 us while A2 brings X back (model bench, tt). The model's slew limit is now the mean slope over the 20 us after that ringing, 1.54 V/ms at tt. That is the largest sustained slope that the transistors showed at the largest X current inside the output range, and it did not limit any edge of the step bench.
- The first run of the model command stopped because the .noise sweep, 20 points a decade from 0.5 Hz, ended at 9,976 Hz and missed the 10 kHz edge of the band (scratch run, tt). The sweep now runs to 20 kHz, and the band integral interpolates the density at both band edges, which a unit test on white noise had shown 0.1% low without it.
- The model's nonlinearity is static, fitted to the DC transfer. Its THD at 1.0 Vpp and 20 Hz is about -80 dB, where the transistors give -65 dB (doc/model_records.md), so the model is not a THD predictor.
- The first planted fault for the model, a narrow and long discharge switch in the replica (w = 0.3 um, l = 10 um), moved the transistors' code from 14 to only 15 at tt, which the cutoff row could not tell from a good circuit (scratch run of the model bench). The planted fault is now the PMOS half of the replica's charge switch driven by chg instead of chgb, which gave code 31 for the transistors and 22 for the model, 14.7% apart (model bench, tt, on a patched copy).

## Checkout path
ngspice lower-cases every netlist line, and the path in a d_cosim model's sim_args is no exception. The trim and model commands wrote the compiled controller's absolute path ($ROOT/build/rtl/bril_ctrl.vvp) into that line, so from a checkout with capitals in its path Icarus could not open its input. We reproduced it with the trim bench at tt from a clone of commit 567755a at /tmp/BrilCaps/Main, and its transient log read:

```
/tmp/brilcaps/main/build/rtl/bril_ctrl.vvp: Unable to open input file.
Instance: a.xdut.xcal.xctrl.actrl   Message: Warning: mismatched XSPICE/co-simulator input counts: 4/0.
Instance: a.xdut.xcal.xctrl.actrl   Message: Warning: mismatched XSPICE/co-simulator output counts: 11/0.
```

ngspice treats these as warnings. The transient ran on with the controller's outputs held low until a 120 s time-out stopped it, and a small deck of the controller alone hung with no CPU time, as the review's run had. On that small deck a .vvp of plain text gave "bril_ctrl.vvp:1: syntax error" and the same count warnings, and a missing co-simulation library (simulation="ivlnone") gave "Cannot open shared library" and "d_cosim failed to load simulation binary", after which ngspice ran to the end and exited with 0.

The fix is in the trim command, whose co-simulation text and ngspice runner the model command shares:
- cells/bril_ctrl_cosim.spice still names the controller as $ROOT/build/rtl/bril_ctrl.vvp. cosim_text links each sim_args file into the run folder under its lower-case name and writes that bare name into sim_args. ngspice runs in the run folder, so the name resolves whatever capitals the folder's own path holds.
- A missing controller fails before ngspice starts, with a message that names the file.
- run_ngspice reads the new part of the log every second while ngspice runs, stops ngspice at the first co-simulator load message and fails the bench. It checks the whole log again after the run. The messages are those of Icarus (a missing or unreadable .vvp), of its shim, of d_cosim (library or entry function not found) and the port-count mismatch. tests/cases/cosim_load_failures.log holds the ones seen here.
- With a .vvp of plain text the trim bench at tt now fails after 7 s, and with no .vvp after 4 s (signoff sim from a clone of commit 6989b2a at /tmp/BrilCaps/Fault).

benches/cal.sp, a calibration deck of the first cut, included the co-simulation, but no configuration, script or make target ran it, so it was removed.

We recorded both co-simulating benches from a fresh clone of commit 6989b2a at /tmp/BrilCaps/Main on 2026-12-24, after `make layout`. The runs shared the machine with each other and with two more simulations.

| Run | works | code | fc_hz | vn_uv | Run time |
|---|---|---|---|---|---|
| `make trim` (trim bench at tt, no mismatch) | 1 | 14 | 99.75 | 8.56 | 8 min 24 s, the controller's build included |
| model bench at tt, no mismatch | | 14, model and transistors | 99.80 model, 99.75 transistors | 8.67 model, 8.47 .noise | 3 min 55 s |

The model bench gave a cutoff error of 0.042%, a noise error of 2.4% and a step error of 0.68%, the figures of README's results.
