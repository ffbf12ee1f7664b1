# BRIL datasheet

BRIL is a first-order 100 Hz low-pass filter for the ECG channel of a wearable monitor, in IHP SG13G2 with the 3.3 V sg13_hv MOS devices. It is inverting, with unity passband gain about mid-supply, and it trims its own cutoff against an on-chip replica after reset. A class-AB CCII- divides the current of the 50 pF integrating capacitor by 32, so the capacitor acts as 1.6 nF. The output noise is therefore 4 dB below that of a plain active-RC filter with the same 50 pF, and below the sqrt(2kT/C) floor of such a filter (12.9 uVrms at 27 C).

```
                   Rin: 4 segments                    C = 50 pF
  in --[10 kOhm source]--/\/\/--+ X               +-----||------+
                                |                 | S           |
                          +-----+-----+     +-----+----+        |
                          |  CCII-    | Z   |   A1     |        |
                   vcm ---+ Y  (A2 +  +-----+ -        +--------+---- out
                          | 32:1 core)|     | + (vcm)  |        |
                          +-----------+     +----------+   20 pF || 1 MOhm
                                |
  out --/\/\/--------------------+
       Rf: 4 segments

  vdd --/\/\/-- C_r 16 pF --> comparator <-- 0.613 vdd divider
       1 segment          |
                          +--> cmp --> bril_ctrl (SAR, clock gate) --> code[4:0] to all nine segments, done
```

The transfer function is H(s) = -1 / (1 + s 32 R C) with R the resistance of four segments, so the cutoff is 100 Hz at R = 995 kOhm. Each segment is 42 + code units of rppd. The calibration charges C_r through a ninth segment for exactly four clock cycles and compares it with 0.613 vdd, so the supply cancels. The successive-approximation controller keeps a bit while the replica is still short.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd | supply | 3.0 to 3.6 V | analog supply |
| vddd | supply | 1.08 to 1.32 V | controller and level shifters |
| vss | supply | 0 V | ground |
| in | input | vdd/2 +- 1 V | signal from a source of 10 kOhm or less |
| out | output | vdd/2 +- 1 V | filter output for 20 pF in parallel with 1 MOhm |
| ibias | input | 0.61 V above vss at tt (trim bench, build/datasheet/trim_tt) | 1 uA into the pin, 0.8 to 1.2 uA in use |
| clk | input | 0 to vddd, threshold vddd/2 | 1 MHz calibration clock |
| rst_n | input | 0 to vddd | active-low reset; calibration starts when it rises |
| en | input | 0 to vddd | enable; low powers the analog part down |
| code[4:0] | output | 0 to vddd | trim code, 14 in reset |
| done | output | 0 to vddd | calibration finished |

## Electrical characteristics

Conditions: vdd 3.0 to 3.6 V, vddd 1.08 to 1.32 V, 0 to 70 C, ibias 1 uA (the rows are also recorded at 0.8 and 1.2 uA, see below), source 10 kOhm, load 20 pF in parallel with 1 MOhm. The corners are tt (3.3 V, 1.2 V, 27 C), ss_cold (3.0 V, 1.08 V, 0 C, resistors and capacitors at their worst-case sheet values) and ff_hot (3.6 V, 1.32 V, 70 C, best-case passives). Every figure is a simulation.

<!-- electrical characteristics: written by scripts/datasheet_table.py -->
Figures of the CI run of 2026-12-25 on commit df0c23d (.ci/run on a clean clone). Min and max are taken over the corners, the operating points and, where the row has them, the mismatch samples. Typ is the worst figure at tt. The drawn leaves (the CCII- core and both op-amps with their Miller cells and A1's output pair) are simulated from their extracted netlists and the other blocks from their schematics, and the model rows compare the real-number model with those.

| Characteristic | Limit | Min | Typ | Max | Unit |
|---|---|---|---|---|---|
| Cutoff after trim | 94 to 106 Hz | 98.69 | 98.69 | 100.62 | Hz |
| Cutoff after trim, 20 mismatch samples at tt | 94 to 106 Hz | 97.52 |  | 102.76 | Hz |
| Clock cycles from reset release to done | 200 at most | 83 | 83 | 83 |  |
| Transitions after done | 0 | 0 | 0 | 0 |  |
| Output noise, 0.5 Hz to 10 kHz | 10 at tt, 13 uVrms | 7.82 | 8.59 | 9.62 | uVrms |
| Noise advantage over a plain active-RC filter, at tt | 2.2 dB at least | 3.81 | 3.81 | 3.81 | dB |
| THD at 1.0 Vpp, 20 Hz | -50 dB at most | -66.7 | -65.2 | -60.9 | dB |
| Output offset, mean +- 3 sigma of 30 samples at tt | +-20 mV | -2.16 |  | 0.42 | mV |
| Phase margin, filter loop, at out = vdd/2 and vdd/2 +- 1 V | 55 deg at least | 62.4 | 78.1 | 94.4 | deg |
| Phase margin, CCII- loop, at 0 and +-1.2 uA into X | 55 deg at least | 63.0 | 66.1 | 81.5 | deg |
| X excursion on 1 V steps | 50 mV at most | 30.2 | 30.6 | 35.0 | mV |
| Peak output slope times tau on 1 V steps | 0.9 at least | 0.922 | 0.937 | 0.974 |  |
| Supply current after calibration, at tt | 160 uA at most | 68.0 | 68.0 | 68.0 | uA |
| Largest 1 us mean of the vdd current, power-up to en's return | 0.5 mA at most | 0.103 | 0.184 | 0.184 | mA |
| Supply current with en low | 1 uA at most | 0.014 | 0.015 | 0.041 | uA |
| Return of out within 10 mV after en rises, after 0.5 ms with en low | 8 ms at most | 1.08 | 1.25 | 1.29 | ms |
| X pair quiescent current | 7.5 to 12.5 nA | 11.72 | 11.96 | 12.23 | nA |
| 32:1 ratio, N path, at 100 nA | 31.68 to 32.32 | 31.92 | 31.99 | 32.02 |  |
| 32:1 ratio, P path, at 100 nA | 31.68 to 32.32 | 31.97 | 31.99 | 32.00 |  |
| Mirror pole | 2 kHz at least | 2.69 | 3.23 | 3.63 | kHz |
| Model cutoff against the transistors | 3% at most | 0.002 | 0.021 | 0.058 | % |
| Model noise against .noise | 10% at most | 2.3 | 2.3 | 2.3 | % |
| Model step slope against the transistors | 5% at most | 0.94 | 2.30 | 2.60 | % |
<!-- end of electrical characteristics -->

With 0.8 and 1.2 uA into ibias every row holds at every corner but the 8 uVrms stretch row (`make bias-range`, 2026-12-25, doc/crossings.md). The tightest figures there are a slope ratio of 0.907 at ff_hot with 0.8 uA and 59.9 degrees in the CCII- loop at ff_hot with 1.2 uA, and the noise at tt is 8.21 uVrms with 0.8 uA and 9.07 with 1.2 uA. At the 16 crossings of ss and ff transistors, wcs and bcs passives, 3.0 and 3.6 V and 0 and 70 C, the largest 1 us mean of the vdd current during power-up is 0.111 to 0.233 mA (`make powerup-records`, 2026-12-25).

The older records were made on 2026-12-24, before the review repairs, and have not been run again. `make crossings` ran the benches at the 16 crossings (doc/crossings.md), where the codes lay between 3 and 27 and the trimmed cutoff between 99.4 and 104.2 Hz. `make records` ran longer mismatch records (doc/mismatch.md), in which the trimmed cutoff spanned 99.2 to 102.5 Hz at ss_cold and 99.9 to 103.9 Hz at ff_hot over 20 samples.

## Calibration

Calibration runs once after rst_n rises with en high, and takes 83 clock cycles at 1 MHz (trim bench at every corner, CI run of 2026-12-25 on commit 5020e22).

| Phase | Cycles | What happens |
|---|---|---|
| settle | 34 | en passes its two-stage synchronizer, then bias and comparator settle for 32 cycles with the comparator and divider on (cal_en high) |
| each of 5 bits, bit 4 first | 9 | 3 cycles of C_r discharge, exactly 4 cycles of charge from chg_start rising to chg_stop rising, 2 cycles of hold, then the decision |
| end | 4 | on the last decision the comparator, divider and replica turn off. Three edges later the synchronizer has shown en still high on the edge after the decision, and the clock gate closes. done rises one cycle after that, once the gated clock has stopped low |

The trial bit is kept while C_r lies above the threshold at the decision, that is while the replica is short. The result therefore truncates toward a shorter tau, so the threshold sits half an LSB and the nominal mirror-pole shift away from the ideal replica to centre the trimmed cutoff. After done nothing in the IP switches, and the clock may stop (trim bench, 20 cycles watched after done at every corner, CI run of 2026-12-25 on commit 5020e22).

![Calibration trace](calibration_trace.png)

The trace comes from the model bench's calibration transient of bril_cal with the co-simulated controller at tt (run of 2026-12-25 on commit eeb1fd5 in build/datasheet/model_tt, `make datasheet-plots`). C_r charges once for each bit, and the code settles at 14.

## Modes

| Condition | Behaviour |
|---|---|
| power-up | supplies ramp with rst_n low; the analog part starts from the bias; code is 14 and done is low. A1's output pair is held off until its folding sinks carry half their current, 13 us after the supplies start at tt, so the largest 1 us mean of the vdd current stays at 0.233 mA or less at the 16 crossings (`make powerup-records`, 2026-12-25, doc/crossings.md) |
| rst_n low | code goes to 14 and done to 0; the gated clock is held low |
| rst_n high, en high | 34-cycle settle, five bits of 9 cycles, done four cycles after the last decision |
| en low | bias and vcm off, supply current 0.015 uA at tt and 0.041 uA at ff_hot (CI run of 2026-12-25 on commit df0c23d); code and done are kept and the clock gate closes |
| en low during calibration | calibration stops on the third clock edge after en falls, where the comparator and divider turn off, and restarts from the settle when en returns. The last decision is dropped, and done stays low, unless en was still high on the next clock edge |
| en returning after done | the code is held, and after 0.5 ms with en low out returns within 10 mV of its level in 1.29 ms at most (CI run of 2026-12-25 on commit df0c23d); a longer power-down takes longer |
| after done | code held, clock gated, comparator, divider and replica off, C_r discharged |

## Noise

![Noise spectrum](noise_spectrum.png)

Output noise density and its integral from 0.5 Hz, for BRIL and for the plain active-RC filter of equal capacitance in the same bench (trim bench at tt, .noise with the code held, run of 2026-12-25 on commit eeb1fd5 in build/datasheet/trim_tt, with every drawn leaf extracted). The plain filter's total, 13.3 uVrms, lies just above its sqrt(2kT/C) floor of 12.9 uVrms, and BRIL's, 8.6 uVrms, 3.8 dB below the plain filter's. BRIL's noise splits into the output mirrors 6.68, A2 3.61, A1 2.51, the resistor arrays 2.27, vcm 1.98, the 10 kOhm source 0.16 and the rest 1.01 uVrms (the same figures as the CI run of 2026-12-25 on commit df0c23d). ngspice has no noise analysis of a clocked circuit, so these figures are for the calibrated filter with the code held and the clock stopped, which is how BRIL runs after done.

## Frequency response

![Frequency response](frequency_response.png)

Gain at codes 0, 14 (the calibrated code at tt), 16 and 31, from .ac of bril_filter in the model bench at tt (run of 2026-12-25 on commit eeb1fd5 in build/datasheet/model_tt). One code moves the cutoff by 2.6% at code 0 and by 1.4% at code 31. At the 16 crossings of the specification's ranges the calibration chose codes 3 to 27 (doc/crossings.md), inside the range of 0 to 31.

## Layout and area

![CCII- core layout](ccii_core_layout.png)

![A2 layout](opamp_ccii_layout.png)

![A1 layout](opamp_layout.png)

Six leaf cells are drawn by short KLayout scripts under layout/ from the kit's PCells, and every bench simulates them from their extracted netlists: the CCII- core (the X pair, the 32:1 output mirrors in common centroid, and their copies), A2 (bril_opamp_ccii) with its Miller cell, and A1 (bril_opamp) with its Miller cell and its output pair. Each is clean in the kit's DRC and matches its schematic in LVS (signoff/bril_ccii_core.toml, signoff/bril_opamp_ccii.toml and signoff/bril_opamp.toml, CI run of 2026-12-25 on commit df0c23d). In both op-amps every matched unit is a diffusion of its own with the same neighbours on both sides, every row of units starts and ends in a dummy, and the input pairs are in common centroid. The Miller capacitors are cap_cmim units and the nulling and source resistors rhigh.

| Cell | Drawn | Area (um2) |
|---|---|---|
| bril_ccii_core | 215.8 x 254.7 um | 54,983 |
| bril_opamp_ccii (A2) | 396.0 x 126.9 um | 50,262 |
| bril_miller_ccii | 105.3 x 212.9 um | 22,414 |
| bril_opamp (A1) | 285.7 x 165.9 um | 47,402 |
| bril_miller | 231.4 x 182.1 um | 42,140 |
| bril_outpair | 11.9 x 30.5 um | 362 |

The rest of the IP (the resistor arrays, the 50 pF, bril_bias, bril_vcm and the calibration chain) is not drawn. scripts/area.py adds the footprint of every device of those blocks (gates with their contacted strips, MIM plates with their spacing, resistor bodies with their heads) and scales it by the packing of the drawn leaves, 1.81 times their own footprints (run on the cells of commit df0c23d). That gives about 0.40 mm2 for the whole IP, not counting the controller, of which the drawn leaves take 0.22 mm2. The op-amps pack at 2.3 to 2.8 times their footprints, because every net runs in a routing channel of its own, and MIM capacitors, which make up most of the rest, pack more densely, so the estimate errs on the large side. The controller adds 181 standard cells, 2,727 um2 in a core of 7,887 um2 (flow bench in the CI run of 2026-12-25 on commit 5020e22).

## Integration

- Supplies: vdd 3.0 to 3.6 V and vddd 1.08 to 1.32 V, both referred to vss. Hold rst_n low until both supplies and ibias are up; the benches ramp them in 10 us and release rst_n 2 us later.
- Bias: 1 uA into ibias from the chip's reference, within 0.8 to 1.2 uA. Every current of the IP scales with it, I_X and A2's bandwidth among them, and `make bias-range` records trim, stability and step at both ends at every corner (doc/crossings.md, section Bias range). With en low the current may keep flowing, and the pin then draws it into vss.
- Clock: 1 MHz at vddd levels, needed only from the release of rst_n until done (83 cycles). A faster clock shortens the charge window and moves the code, so the frequency must stay at 1 MHz within the cutoff budget (1% of clock period is about 1% of cutoff).
- Reset and enable: rst_n is asynchronous and starts a calibration when it rises with en high. en may fall at any time. During calibration the clock must run for three more cycles after it falls, so that the controller parks and turns the comparator and divider off. After done the code is kept through any number of power-downs, and a new calibration needs rst_n.
- Signal: the filter inverts about its own mid-supply (vcm = vdd/2), so out sits at vdd - in at DC. Keep the input within vdd/2 +- 1 V and load out with at most 20 pF and no less than 1 MOhm.
- Logic levels: code and done come from the vddd domain and are static after done.

## Model

model/bril_model.sv is a real-number model of BRIL in SystemVerilog that Icarus Verilog runs. It holds the first-order filter with tau linear in the code, the replica with its tau per code, the comparator's threshold, offset and delay, the slew limit of the class-AB path, a static output nonlinearity, and white and 1/f output noise from seeded generators, and it instantiates the real rtl/bril_ctrl.sv. The model bench (`signoff sim signoff/bril.toml model --corner CORNER`) fits every parameter to transistor simulations of the blocks at that corner and writes them to model_params.txt in its run folder. At tt, ss_cold and ff_hot the model calibrated to the same code as the transistors, with cutoffs 0.021%, 0.002% and 0.058% apart, noise within 2.4% and the step slope within 2.7% (model bench in the CI run of 2026-12-25 on commit df0c23d).

To use it in a chip's top level:

```
iverilog -g2012 -o top.vvp model/bril_model.sv rtl/bril_ctrl.sv top_tb.sv
vvp -n top.vvp +bril_params=model_params.txt +bril_seed=3
```

| Plusarg | Meaning |
|---|---|
| +bril_params=FILE | parameter file written by the model bench; all 18 names must be present once, and anything else stops the run |
| +bril_seed=N | seed of the noise generators, so that a run repeats |
| +bril_quiet | no output noise |

The ports are `real in`, `real out` (volts about vss), and clk, rst_n, en, code[4:0] and done as logic. The filter updates every step_s of the parameter file (10 us); a testbench may set `dut.step` for a finer record. The model keeps out where it was while en is low, and its nonlinearity is static, so it reads about -80 dB THD at 1.0 Vpp and 20 Hz, where the transistors read -65 dB (doc/model_records.md). Use it for calibration, cutoff, noise and slew, not for distortion.

## Controller

bril_ctrl (rtl/bril_ctrl.sv) is a 5-bit successive-approximation controller with a latch clock gate, which the kit's sg13g2_lgcp_1 replaces in synthesis. Its self-checking testbench (tests/ctrl/) runs it inside the model through every target code with the replica on each side of the threshold, en falling at every phase, reset during calibration and clock stops, and a reset test checks that no output is ever unknown. The kit's OpenROAD flow takes it to a routed layout at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5% derate (flow bench).

| Figure | Value |
|---|---|
| standard cells, of which registers | 181, 26 |
| cell area, core area | 2,727 um2, 7,887 um2 |
| worst setup slack, slow and fast | 499.21 ns, 499.65 ns |
| worst hold slack, slow and fast | 0.283 ns, 0.118 ns |
| routing and KLayout DRC violations (density rules left to the chip) | 0 |
| routed netlist in the controller's bench and reset test | 0 failures, 0 unknown outputs |

The figures come from the flow bench in the CI run of 2026-12-25 on commit 5020e22. The inputs are asynchronous, so the constraints give each half a period, and the worst hold lies between the two stages of the enable synchronizer at the fast corner.
