# BRIL

BRIL is a self-calibrating first-order 100 Hz low-pass filter for the ECG channel of a wearable monitor, built in IHP SG13G2 with the 3.3 V sg13_hv MOS devices. It is inverting, with unity passband gain around mid-supply, and it trims its own cutoff after reset.

Its output noise lies below the sqrt(2kT/C) floor of a plain active-RC filter with the same 50 pF. A class-AB CCII- divides the capacitor current by 32, so the capacitor looks like 1.6 nF and the resistors shrink to about 1 MOhm. The technique follows C. Olgaard, H. Sassene and I. R. Nielsen, "An area efficient low noise 100 Hz low-pass filter", Proc. IEEE ISCAS 1996.

```
              Rin (4 x bril_rseg)          C 50 pF
  in --[10k src]--/\/\/--+              +----||-----+
                         |   X          |   S       |
  out --+----/\/\/-------+--[X  CCII- Z]--+--[- A1 ]--+-- out
        |  Rf (4 x bril_rseg)  [Y]         [+    ]
        |                       |            |
        +-- 20 pF || 1 MOhm    vcm ---------+

  replica segment + C_r 16 pF -> comparator -> SAR controller -> code[4:0]
```

H(s) = -1 / (1 + s 32 R C), so fc = 100 Hz at R = 995 kOhm. The datasheet, [doc/datasheet.md](doc/datasheet.md), gives the ports, the electrical characteristics over the corners, the calibration sequence, the modes, the noise and frequency response, the layout and the use of the real-number model. The cutoff is trimmed by a ninth resistor segment that charges a 16 pF replica capacitor for exactly four clock cycles. A comparator tests it against 0.613 vdd, and a successive-approximation controller sets the code of all nine segments.

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| vdd | supply | 3.0 to 3.6 V | analog supply |
| vddd | supply | 1.08 to 1.32 V | controller and level shifters |
| vss | supply | 0 V | ground |
| in | input | analog | signal around vdd/2, from a 10 kOhm source |
| out | output | analog | filter output, load 20 pF in parallel with 1 MOhm |
| ibias | input | analog | 1 uA into the pin, 0.8 to 1.2 uA in use |
| clk | input | vddd | 1 MHz calibration clock |
| rst_n | input | vddd | active-low reset; calibration starts when it rises |
| en | input | vddd | enable; low powers the analog part down |
| code[4:0] | output | vddd | trim code |
| done | output | vddd | calibration finished |

## Results

The figures come from the CI run of 2026-12-25 on commit df0c23d (`.ci/run` on a clean clone, which runs `make test`), unless a row names another run. Every bench simulates the six drawn leaves (the CCII- core, A2 and A1, their Miller cells and A1's output pair) from their extracted netlists, and every other block from its schematic. Corners are tt (3.3 V, 27 C), ss_cold (3.0 V, 0 C, resistors and capacitors wcs) and ff_hot (3.6 V, 70 C, bcs). The margin is the distance of the worst figure from its limit.

| Row | Limit | tt | ss_cold | ff_hot | Margin |
|---|---|---|---|---|---|
| Function after power-up, reset and calibration | works | works | works | works | |
| Cutoff after trim | 94 to 106 Hz | 98.69 Hz | 99.30 Hz | 100.62 Hz | 4.7 Hz |
| Cutoff after trim, 20 mismatch samples at tt | 94 to 106 Hz | 97.52 to 102.76 Hz | | | 3.2 Hz |
| Cutoff after trim within 3% (stretch) | 97 to 103 Hz | 98.69 Hz | 99.30 Hz | 100.62 Hz | met at the corners and by the 20 samples at tt; missed at 4 of 16 crossings and by samples at ff_hot in the records of an earlier design |
| Trim code | | 14 | 4 | 26 | |
| Calibration cycles | at most 200 | 83 | 83 | 83 | 117 |
| Transitions after done (code, gated clock, comparator) | 0 | 0 | 0 | 0 | |
| Output noise, 0.5 Hz to 10 kHz | 10 uVrms at tt, 13 at every corner | 8.59 uVrms | 7.82 uVrms | 9.62 uVrms | 1.41 uVrms at tt |
| Output noise at tt (stretch) | 8 uVrms | 8.59 uVrms | | | missed by 0.59 uVrms |
| Noise of the plain active-RC filter, same bench | | 13.32 uVrms | 12.14 uVrms | 15.01 uVrms | |
| Noise advantage over the plain filter | at least 2.2 dB at tt | 3.81 dB | 3.81 dB | 3.86 dB | 1.61 dB |
| THD at 1.0 Vpp, 20 Hz, code 0 | at most -50 dB | -65.2 dB | -60.9 dB | -66.7 dB | 10.9 dB |
| HD2, HD3 of the same | | -68.2, -77.5 dB | -62.0, -80.4 dB | -71.4, -74.0 dB | |
| Untrimmed output offset, mean +- 3 sigma of 30 samples | -20 to 20 mV | -2.16 to 0.42 mV | | | 17.8 mV |
| Phase margin, filter loop (out = vdd/2, vdd/2 +- 1 V) | at least 55 deg | 78.1 deg | 92.8 deg | 62.4 deg | 7.4 deg |
| Phase margin, CCII- loop (0 and +-1.2 uA into X) | at least 55 deg | 66.1 deg | 69.5 deg | 63.0 deg | 8.0 deg |
| X excursion on 1 V steps both ways with 100 us edges | at most 50 mV | 30.6 mV | 30.2 mV | 35.0 mV | 15.0 mV |
| Peak output slope on those steps, times tau, over 1 V | at least 0.9 | 0.937 | 0.940 | 0.922 | 0.022 |
| Supply current after calibration | at most 160 uA at tt | 68.0 uA | 60.3 uA | 76.9 uA | 92 uA |
| Largest 1 us mean of the vdd current, power-up to en's return (project's own) | at most 0.5 mA | 0.184 mA | 0.103 mA | 0.158 mA | 0.32 mA |
| Supply current with en low (project's own) | at most 1 uA | 0.015 uA | 0.014 uA | 0.041 uA | 0.96 uA |
| Code change through power-down (project's own) | 0 | 0 | 0 | 0 | |
| Return of out within 10 mV after en rises, after 0.5 ms with en low (project's own) | at most 8 ms | 1.25 ms | 1.08 ms | 1.29 ms | 6.7 ms |
| Model cutoff against the transistors | at most 3% | 0.021% | 0.002% | 0.058% | 2.94% |
| Model noise against .noise, 1 Hz to 10 kHz (project's own) | at most 10% | 2.3% | 2.3% | 2.3% | 7.7% |
| Model step slope against the transistors (project's own) | at most 5% | 2.30% | 2.60% | 0.94% | 2.4% |
| Controller bench failures, reset test unknown outputs | 0, 0 | 0, 0 | | | |
| Routed controller: worst slack, slow and fast Liberty with 5% derate | at least 0 ns | 0.283 ns slow, 0.118 ns fast | | | 0.118 ns |
| Routed controller: routing and DRC violations | 0 | 0 | | | |
| Routed controller netlist in the bench and the reset test (project's own) | 0, 0 | 0, 0 | | | |
| A2 drawn: CCII- loop margin in its own configuration (project's own) | at least 55 deg | | | 63.0 deg (worst) | 8.0 deg |
| A2 drawn: input-referred offset, mean +- 3 sigma of 20 samples (project's own) | -5 to 5 mV | -0.48 to 0.55 mV | | | 4.4 mV |
| A1 drawn: filter loop margin in its own configuration, out at vdd/2 +- 1.2 V (project's own) | at least 55 deg | | | 62.4 deg (worst) | 7.4 deg |
| A1 drawn: input-referred offset, mean +- 3 sigma of 20 samples (project's own) | -5 to 5 mV | -0.43 to 0.42 mV | | | 4.6 mV |

The phase margins and the step figures are the worst of their operating points, and the stability and step benches hold the worst code for their rows (code 0, and the lowest code with a cutoff of 106 Hz or less). The noise at tt splits into the 32:1 output mirrors 6.68, A2 3.61, A1 2.51, the resistor arrays 2.27, vcm 1.98, the 10 kOhm source 0.16 and the rest 1.01 uVrms (trim bench, tt). The 8 uVrms stretch row stays missed: three recorded attempts and the reason that it is out of reach with the present I_X are in the design notes (Op-amp noise), and the best figure there is 8.21 uVrms at tt, before the bias-range repair raised I_X. The change of every row at tt between the op-amps' schematics and their layouts is in the design notes (Drawn op-amps).

The CCII- block bench gives I_X of 11.96, 11.72 and 12.23 nA, 32:1 ratios of 31.92 to 32.02, a P/N gain mismatch e of -0.06 to +0.17% and a mirror pole of 3.23, 3.63 and 2.69 kHz (tt, ss_cold, ff_hot). The drawn leaves pass DRC and LVS in their configurations: signoff/bril_ccii_core.toml (the core and its ratio rows), signoff/bril_opamp_ccii.toml (A2 with its Miller cell) and signoff/bril_opamp.toml (A1 with its Miller cell and output pair). Their sizes and the area estimate are in the datasheet (Layout and area), and their plots in doc/ccii_core_layout.png, doc/opamp_ccii_layout.png and doc/opamp_layout.png.

Outside CI, three records were made (doc/crossings.md):
- `make bias-range` (2026-12-25, commit 674bc3c) ran trim, stability and step with 0.8 and 1.2 uA into ibias at every corner. Every row held but the 8 uVrms stretch row. The tightest figures are the slope ratio at ff_hot with 0.8 uA (0.907), the CCII- loop at ff_hot with 1.2 uA (59.9 degrees) and the filter loop at ff_hot with 0.8 uA (60.2 degrees).
- `make powerup-records` (2026-12-25, commit 674bc3c) ran the power-up at the 16 crossings: the largest 1 us mean of the vdd current is 0.111 to 0.233 mA, and no node rings. With A1's nulling resistors at 0.75 and 1.25 times 25 kOhm the filter loop keeps 56.3 and 69.4 degrees at ff_hot.
- `make crossings` ran every bench at the 16 crossings on 2026-12-24, on the design of the specification's landing, before the review repairs. There the codes lay between 3 and 27, the trimmed cutoff between 99.4 and 104.2 Hz, the filter loop kept 60.2 degrees or more and the CCII- loop 60.0 or more, and the tightest row was the X excursion at ff, wcs, 3.6 V, 70 C, 49.2 mV against 50. It has not been run again since.

`make records` ran the mismatch records on 2026-12-24, on the design of the specification's landing (doc/mismatch.md): the cutoff spans 99.2 to 102.5 Hz at ss_cold and 99.9 to 103.9 Hz at ff_hot over 20 samples, the noise at tt 8.31 to 8.72 uVrms over 10 samples, and THD at ss_cold -64.9 to -60.4 dB over 5 samples. It has not been run again since the review repairs.

CI took 23 minutes on 8 cores, and its bench run times add up to 170 core-minutes (CI run of 2026-12-25 on commit c02e305, the design of df0c23d with documents changed). The run of df0c23d took 27 minutes and 194 core-minutes, and the clean-clone run of b605c73 (the same design, documents changed) 27 minutes and 220.4 core-minutes, so the same runs vary by about a quarter and the budget of 200 core-minutes is missed; it stands in signoff/pending. The longest items are the 23 trim runs (62 to 69 core-minutes, up to 13 minutes a corner, because the corner transient goes on into the power-down), the stability, step and offset benches and the model bench with its planted fault. The three block configurations run one after another on one core beside the whole IP's on the other seven.

Known limits: the corner spread of the mirror-pole shift is not narrowed. With 1.2 uA into ibias, I_X is about 14.6 nA and misses the 12.5 nA of the ccii_ix stretch row. With en low and the clock stopped before the controller parks, the comparator and divider stay on until the clock returns, so the datasheet asks for three clock cycles after en falls during calibration. The model's nonlinearity is static, so it reads about -80 dB THD where the transistors read -65 dB, and is no THD predictor (doc/design_notes.md, doc/model_records.md).

signoff/pending, which CI prints, lists the figures not yet met: the 8 uVrms stretch row, and the cutoff within 3% at some crossings and samples of the earlier records. Neither gates a configuration, since both are stretch rows. Every row and part of the specification is built, and every planted fault is caught: the replica and controller faults of signoff/bril.toml, the core's layout fault, and A2's layout fault and compensation fault in signoff/bril_opamp_ccii.toml. All four configurations end in SIGNOFF PASS (CI run of 2026-12-25 on commit df0c23d).

## Using it

The project needs the sign-off command `signoff` (installed on the machine, see `signoff help`), ngspice 45 with its Icarus Verilog co-simulation library (ivlng), Icarus Verilog 13, KLayout with its Python module, OpenROAD and Yosys with the stock OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with pytest and NumPy, GNU make, and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff` is the project's sign-off: only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make trim` | The main job: builds the controller, then powers up, resets and calibrates the whole IP at the typical corner, powers it down and up again, and prints the code, the cutoff, the noise, the power-down figures and the rest of the trim figures (about 10 minutes) |
| `make test` | The tests: the controller's order test in Icarus, the unit tests of the scripts, then `signoff run` on the three configurations of drawn blocks, signoff/bril_ccii_core.toml (DRC, LVS and the 32:1 ratios of the core), signoff/bril_opamp_ccii.toml (A2 with its Miller cell: the CCII- loop's margin and A2's offset) and signoff/bril_opamp.toml (A1 with its Miller cell and output pair: the filter loop's margin and A1's offset), and on signoff/bril.toml (every bench, corner and mismatch sample, with every drawn leaf extracted), then the open items and each bench's run time. `.ci/run` installs pytest and calls it |
| `make layout` | Draws the six drawn leaves (the CCII- core, both op-amps, their Miller cells and A1's output pair) into build/layout/ |
| `make rules` | Measures the latch-up tie distance and the wide-metal spacing on every drawn leaf |
| `make crossings` | Runs trim and stability at the 16 crossings of the specification's ranges and the other benches at four of them, once, outside CI, and writes doc/crossings.md (about an hour on 8 cores) |
| `make records` | Runs the mismatch records that are too long for CI (cutoff at ss_cold and ff_hot, noise at tt, THD at ss_cold) and writes doc/mismatch.md |
| `make bias-range` | Runs trim, stability and step with 0.8 and 1.2 uA into ibias at every corner and writes their section of doc/crossings.md (about 20 minutes with six workers) |
| `make powerup-records` | Runs the power-up bench (scripts/powerup.py) at the 16 crossings, and the stability and power-up benches with A1's nulling resistors at 0.75 and 1.25 times their value at the three corners, and writes their section of doc/crossings.md (about 40 minutes with six workers) |
| `make ctrl` | The controller's self-checking bench and reset test in Icarus; `CTRL_SOURCES='NETLIST $(CELL_MODELS)'` runs them on a netlist |
| `make flow` | Takes bril_ctrl through the kit's stock OpenROAD flow into build/flow, with timing at the slow and fast corners, DRC, and the benches on the routed netlist (about 3 minutes) |
| `make model-records` | Runs the model bench at tt, then the model's THD against amplitude and frequency and a 1 s noise record, and writes doc/model_records.md |
| `make datasheet-plots` | Runs the trim and model benches at tt and draws the datasheet's plots into doc/ (matplotlib in a virtual environment under build/) |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block; bril_filter, bril_cal and bril are the levels above the leaves; gen_rseg.py and gen_ccii_core.py write the two generated cells |
| layout/ | the KLayout scripts that draw the leaves from the kit's PCells, one a cell (layout/NAME.py draws bril_NAME), and canvas.py, their layer map and drawing helpers |
| rtl/ | bril_ctrl.sv, the SAR controller with its clock gate |
| model/ | bril_model.sv, the real-number model around bril_ctrl |
| flow/ | the stock OpenROAD flow's configuration, constraints and script for bril_ctrl |
| benches/ | ngspice decks of the sign-off benches and of the measurement checks, and the model's testbench |
| scripts/ | the trim and model commands, the rule checks of the drawn leaves, the crossings, mismatch and model records, the datasheet's plots and table, the area estimate, the layout plot and the bench timer |
| signoff/ | the sign-off configurations (the whole IP and the three drawn blocks), the specification's locked limits and the open items |
| tests/ | unit tests of the scripts, the controller's benches (tests/ctrl), their inputs (tests/cases) and the planted faults |
| doc/ | the datasheet and its plots, design notes, the design review, and the crossings, mismatch and model records |
