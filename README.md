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

H(s) = -1 / (1 + s 32 R C), so fc = 100 Hz at R = 995 kOhm. The cutoff is trimmed by a ninth resistor segment that charges a 16 pF replica capacitor for exactly four clock cycles. A comparator tests it against 0.621 vdd, and a successive-approximation controller sets the code of all nine segments.

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| vdd | supply | 3.0 to 3.6 V | analog supply |
| vddd | supply | 1.08 to 1.32 V | controller and level shifters |
| vss | supply | 0 V | ground |
| in | input | analog | signal around vdd/2, from a 10 kOhm source |
| out | output | analog | filter output, load 20 pF in parallel with 1 MOhm |
| ibias | input | analog | 1 uA into the pin |
| clk | input | vddd | 1 MHz calibration clock |
| rst_n | input | vddd | active-low reset; calibration starts when it rises |
| en | input | vddd | enable; low powers the analog part down |
| code[4:0] | output | vddd | trim code |
| done | output | vddd | calibration finished |

## Results

All figures come from the schematic (no layout is extracted yet), from the full sign-off run of 2026-12-24 (`make test`, which runs `signoff run signoff/bril.toml`). Corners are tt (3.3 V, 27 C), ss_cold (3.0 V, 0 C, resistors and capacitors wcs) and ff_hot (3.6 V, 70 C, bcs). Mismatch runs use 20 samples (cutoff) and 30 samples (offset) at tt.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Function after power-up, reset and calibration | works | works | works | works | met |
| Cutoff after trim | 94 to 106 Hz | 101.9 Hz | 101.1 Hz | 103.5 Hz | met |
| Cutoff after trim, 20 mismatch samples | 94 to 106 Hz | 99.9 to 104.5 Hz | | | met |
| Cutoff after trim within 3% (stretch) | 97 to 103 Hz | 101.9 Hz | 101.1 Hz | 103.5 Hz | missed at ff_hot |
| Trim code | | 15 | 4 | 29 | |
| Calibration cycles | at most 200 | 80 | 80 | 80 | met |
| Transitions after done (code, gated clock, comparator) | 0 | 0 | 0 | 0 | met |
| Output noise, 0.5 Hz to 10 kHz | 10 uVrms at tt, 13 at every corner | 9.77 uVrms | 9.00 uVrms | 10.90 uVrms | met |
| Output noise at tt (stretch) | 8 uVrms | 9.77 uVrms | | | missed |
| Noise of the plain active-RC filter, same bench | | 14.23 uVrms | 12.99 uVrms | 16.01 uVrms | |
| sqrt(2kT/C) floor at 50 pF | | 12.87 uVrms | 12.28 uVrms | 13.77 uVrms | |
| Noise advantage over the plain filter | at least 2.2 dB at tt | 3.27 dB | 3.18 dB | 3.34 dB | met |
| THD at 1.0 Vpp, 20 Hz | at most -50 dB | -68.7 dB | -54.7 dB | -68.0 dB | met |
| Untrimmed output offset, mean +- 3 sigma of 30 samples | -20 to 20 mV | 0.3 to 3.4 mV | | | met |
| Phase margin, filter loop (quiescent, out +-0.5 V) | at least 55 deg | 59.7 deg | 60.5 deg | 59.1 deg | met |
| Phase margin, CCII- loop (quiescent, +-1.2 uA into X) | at least 55 deg | 59.9 deg | 62.8 deg | 57.1 deg | met |
| X excursion on a 1 V step with 100 us edges | at most 50 mV | 32.3 mV | 30.6 mV | 37.2 mV | met |
| Peak output slope on that step, times tau, over 1 V | at least 0.9 | 0.942 | 0.955 | 0.907 | met |
| Supply current after calibration | at most 160 uA at tt | 69.7 uA | 60.6 uA | 80.8 uA | met |
| Model cutoff against transistors | at most 3% | | | | not built |
| Controller bench, reset test and flow | | | | | not built |

The phase margins and the step figures are the worst of their operating points. The noise at tt splits into the 32:1 output mirrors 5.97, A2 5.11, A1 4.81, the resistor arrays 2.27, vcm 1.98, the 10 kOhm source 0.16 and the rest 1.27 uVrms (trim bench, tt). The CCII- block bench gives I_X of 11.2, 10.8 and 11.5 nA, 32:1 ratios of 31.93 to 32.03, a P/N gain mismatch e of -0.09 to +0.23% and a mirror pole of 2.9, 3.3 and 2.4 kHz (tt, ss_cold, ff_hot).

The items still open are listed in `signoff/pending`, which CI prints. Until they are built the run ends in SIGNOFF OPEN, not SIGNOFF PASS.

## Using it

The project needs the sign-off command `signoff` (installed on the machine, see `signoff help`), ngspice 45 with its Icarus Verilog co-simulation library (ivlng), Icarus Verilog 13, KLayout with its Python module, Python 3 with pytest, GNU make, and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff` is the project's sign-off: only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make trim` | The main job: builds the controller, then powers up, resets and calibrates the whole IP at the typical corner and prints the code, the cutoff, the noise and the rest of the trim figures (about 7 minutes) |
| `make test` | The tests: the controller's order test in Icarus, the unit tests of the scripts, then `signoff run` on signoff/bril_ccii_core.toml (DRC, LVS and the 32:1 ratios of the drawn core) and on signoff/bril.toml (every bench, corner and mismatch sample, with the core extracted), the open items and each bench's run time. `.ci/run` installs pytest and calls it |
| `make layout` | Draws the CCII- core into build/layout/bril_ccii_core.gds |
| `make rules` | Measures the latch-up tie distance and the wide-metal spacing on the drawn core |
| `make crossings` | Runs trim and stability at the 16 crossings of the specification's ranges and the other benches at four of them, once, outside CI, and writes doc/crossings.md (about an hour on 8 cores) |
| `make records` | Runs the mismatch records that are too long for CI (cutoff at ss_cold and ff_hot, noise at tt, THD at ss_cold) and writes doc/mismatch.md |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block; bril_filter, bril_cal and bril are the levels above the leaves; gen_rseg.py and gen_ccii_core.py write the two generated cells |
| layout/ | ccii_core.py, the KLayout script that draws bril_ccii_core from the kit's PCells |
| rtl/ | bril_ctrl.sv, the SAR controller with its clock gate |
| benches/ | ngspice decks of the sign-off benches and of the measurement checks |
| scripts/ | the trim command, the rule checks of the drawn core, the crossings and mismatch records, the layout plot and the bench timer |
| signoff/ | the two sign-off configurations, the specification's locked limits and the open items |
| tests/ | unit tests of the scripts, the controller's order test and the planted faults |
| doc/ | design notes, the design review, the crossings and mismatch records and the layout plot |
