phase margin measurement on a loop of known answer
* Two inverting gm-RC stages (poles at 100 Hz and 100 kHz, 1000 in all) and an
* inverting unity stage close a negative loop through the same Tian probe and
* formulas as the stability bench. Unity gain falls at 78.56 kHz with 51.92 deg.
* The loop sits at mid-supply like the filter.

Vmid mid 0 {vdd/2}
Rin b mid 1meg
G1 n1 mid b mid 1m
R1 n1 mid 100k
C1 n1 mid 15.9155n
G2 n2 mid n1 mid 0.1m
R2 n2 mid 100k
C2 n2 mid 15.9155p
E3 e mid n2 mid -1
Ro e a 1k
Vprobe b a dc 0 ac 0
Iprobe 0 a dc 0 ac 0

.control
alter @Vprobe[acmag] = 1
ac dec 50 1 100meg
let tv = -v(a) / v(b)
set voltage_plot = $curplot
alter @Vprobe[acmag] = 0
alter @Iprobe[acmag] = 1
ac dec 50 1 100meg
let ti = (1 + i(Vprobe)) / (-i(Vprobe))
let tv = {$voltage_plot}.tv
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac fu_check when loop_db=0
meas ac phase_check find loop_phase when loop_db=0
let pm = 180 + phase_check
let pm = pm - 360 * floor((pm + 180) / 360)
echo "pm_check_deg = $&pm"
.endc
.end
