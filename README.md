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

RESULTS_TABLE

## Using it

The project needs the sign-off command `signoff` (installed on the machine, see `signoff help`), ngspice 45 with its Icarus Verilog co-simulation library (ivlng), Icarus Verilog 13, Python 3 with pytest, GNU make, and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff` is the project's sign-off: only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make trim` | The main job: builds the controller, then powers up, resets and calibrates the whole IP at the typical corner and prints the code, the cutoff, the noise and the rest of the trim figures (about 7 minutes) |
| `make test` | The tests: the controller's order test in Icarus, the unit tests of the measurement scripts, then `signoff run signoff/bril.toml` over every bench, corner and mismatch sample, the open items and each bench's run time. `.ci/run` installs pytest and calls it |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block; bril_filter, bril_cal and bril are the levels above the leaves |
| rtl/ | bril_ctrl.sv, the SAR controller with its clock gate |
| benches/ | ngspice decks of the sign-off benches and of the measurement checks |
| scripts/ | the trim command and the bench timer |
| signoff/ | the sign-off configuration, the specification's locked limits and the open items |
| tests/ | unit tests of the scripts, the controller's order test and the planted faults |
| doc/ | design notes and the design review |
