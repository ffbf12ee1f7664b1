A1 loop gain of the filter with the drawn op-amp, Tian probe, at three output levels

* bril_filter opened at A1's inverting input as in the stability bench, with
* out at vdd/2 and at vdd/2 +- 1.2 V. The core is extracted as well, and the
* other blocks are schematic. Code 0 puts the lowest resistance on X and on out.

.param code=0
.include benches/supply.inc
.include benches/code.inc

.include cells/bril_filter.spice

* FILTER WITH THE A1 LOOP OPEN
Voffset source 0 dc 0
Rsrc source in 10k
Cload out vss 20p
Rload out vss 1meg
Xfilt in out vcm ibias en_h en_hb icmp c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 vdd vss x s sa x bril_filter_core
Xvcm vcm en_h en_hb vdd vss bril_vcm
XMD icmp icmp vss vss sg13_hv_nmos w=2u l=4u  $ the comparator's bias diode
Vprobe sa s dc 0 ac 0
Iprobe vss s dc 0 ac 0
* At ss_cold the first operating point failed every stepping method without this,
* and the transient fallback left out at -0.3 V.
.nodeset v(out)=0 v(s)=0 v(x)=0

.control
save v(out) v(s) v(sa) i(Vprobe)

* The gain from source to out is about -0.988 at code 0, so the source sits
* 1.215 V off mid-supply, which puts out within 3 mV of 1.2 V off it at every corner.
* Each point's measures have names of their own, since a failed meas keeps the
* value of an earlier one. Phase margins are folded into -180 to 180 degrees, so
* that a loop whose phase has wrapped past -180 at crossover reads negative.
set keepopinfo
foreach point 0 1 2
  if $point = 0
    alter Voffset dc = 0
  end
  if $point = 1
    alter Voffset dc = -1.215
  end
  if $point = 2
    alter Voffset dc = 1.215
  end

  * VOLTAGE PROBE
  alter @Vprobe[acmag] = 1
  alter @Iprobe[acmag] = 0
  ac dec 20 10 10meg
  let tv = -v(s) / v(sa)
  set voltage_plot = $curplot

  * CURRENT PROBE
  alter @Vprobe[acmag] = 0
  alter @Iprobe[acmag] = 1
  ac dec 20 10 10meg
  let ti = (1 + i(Vprobe)) / (-i(Vprobe))

  * LOOP GAIN
  let tv = {$voltage_plot}.tv
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loop_db = db(loop)
  let loop_phase = 180 / pi * cph(loop)
  meas ac fu_$point when loop_db=0
  meas ac phase_$point find loop_phase when loop_db=0
  let pm = 180 + phase_$point
  let fu = fu_$point
  let pm = pm - 360 * floor((pm + 180) / 360)
  echo "fu_filter_hz = $&fu"
  echo "pm_filter_deg = $&pm"

  * LEVEL
  * From the operating point of the voltage-probe run, which keepopinfo keeps as
  * op1, op3 and op5.
  let op_index = 2 * $point + 1
  set op_plot = "op$&op_index"
  let vout = {$op_plot}.v(out)
  echo "loop_out_v = $&vout"
end
.endc
.end
