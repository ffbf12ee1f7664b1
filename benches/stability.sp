loop gains of the filter op-amp and the CCII- loop, Tian probe, across swing and code

* A1 loop: bril_filter opened at A1's inverting input, input at mid-supply and
* at mid-supply -+ 1 V, so that out sits at vdd/2 and at vdd/2 +- 1 V, the full
* scale that the 1 V step of the specification sets.
* CCII- loop: A2 and the core with the resistor arrays, Z held at vcm, opened at
* A2's inverting input, with 0 and +-1.2 uA forced into X.
* Code 0 puts the lowest resistance on X and on out. It gave the lower margin
* of the two ends of the trim range in both loops, so the code is held there;
* other codes are run with --at code=N.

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
Vprobe_a sa s dc 0 ac 0
Iprobe_a vss s dc 0 ac 0

* CCII- WITH ITS LOOP OPEN
Ibias2 vdd ibias2 dc {ibias_scale*1u}
Xbias2 ibias2 vdd vss ib1b ib2b vabp1b vabn1b vabp2b vabn2b vdd vdd vss bril_bias
Xa2 vcm2 xa2 gp2 gn2 ib2b vabp2b vabn2b vdd vss bril_opamp_ccii
Xmiller2 x2 gp2 gn2 ib2b vdd vss bril_miller_ccii
Xccii x2 z2 gp2 gn2 vdd vss bril_ccii_core
Rvcm2 0 vcm2 20k
Vz z2 0 0
Rsrc2 0 i2 10k
Xri1 i2 ri1 c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 vdd vss bril_rseg
Xri2 ri1 ri2 c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 vdd vss bril_rseg
Xri3 ri2 ri3 c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 vdd vss bril_rseg
Xri4 ri3 x2 c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 vdd vss bril_rseg
Xrf1 0 rf1 c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 vdd vss bril_rseg
Xrf2 rf1 rf2 c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 vdd vss bril_rseg
Xrf3 rf2 rf3 c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 vdd vss bril_rseg
Xrf4 rf3 x2 c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 vdd vss bril_rseg
XCPX2 x2 vss cparasitic c=0.3p
Iforce 0 x2 dc 0
Vprobe_c xa2 x2 dc 0 ac 0
Iprobe_c 0 x2 dc 0 ac 0

.control
save v(out) v(s) v(sa) i(Vprobe_a) v(x2) v(xa2) i(Vprobe_c)

* Both loops run in the same two sweeps, one with the voltage probes and one
* with the current probes, since the two circuits share only ideal sources.
* Each point's measures have names of their own, since a failed meas keeps the
* value of an earlier one. Phase margins are folded into -180 to 180 degrees, so
* that a loop whose phase has wrapped past -180 at crossover reads negative.

set keepopinfo
foreach point 0 1 2
  if $point = 0
    alter Voffset dc = 0
    alter Iforce dc = 0
  end
  if $point = 1
    alter Voffset dc = 1
    alter Iforce dc = 1.2e-6
  end
  if $point = 2
    alter Voffset dc = -1
    alter Iforce dc = -1.2e-6
  end

  * VOLTAGE PROBES
  alter @Vprobe_a[acmag] = 1
  alter @Iprobe_a[acmag] = 0
  alter @Vprobe_c[acmag] = 1
  alter @Iprobe_c[acmag] = 0
  ac dec 20 10 10meg
  let tv_a = -v(s) / v(sa)
  let tv_c = -v(x2) / v(xa2)
  set voltage_plot = $curplot

  * CURRENT PROBES
  alter @Vprobe_a[acmag] = 0
  alter @Iprobe_a[acmag] = 1
  alter @Vprobe_c[acmag] = 0
  alter @Iprobe_c[acmag] = 1
  ac dec 20 10 10meg
  let ti_a = (1 + i(Vprobe_a)) / (-i(Vprobe_a))
  let ti_c = (1 + i(Vprobe_c)) / (-i(Vprobe_c))

  * A1 LOOP
  let tv = {$voltage_plot}.tv_a
  let loop = (tv * ti_a - 1) / (tv + ti_a + 2)
  let loop_db = db(loop)
  let loop_phase = 180 / pi * cph(loop)
  meas ac fu_a_$point when loop_db=0
  meas ac phase_a_$point find loop_phase when loop_db=0
  let pm = 180 + phase_a_$point
  let pm = pm - 360 * floor((pm + 180) / 360)
  let fu = fu_a_$point
  echo "pm_filter_deg = $&pm"
  echo "fu_filter_hz = $&fu"

  * CCII- LOOP
  let tv = {$voltage_plot}.tv_c
  let loop = (tv * ti_c - 1) / (tv + ti_c + 2)
  let loop_db = db(loop)
  let loop_phase = 180 / pi * cph(loop)
  meas ac fu_c_$point when loop_db=0
  meas ac phase_c_$point find loop_phase when loop_db=0
  let pm = 180 + phase_c_$point
  let pm = pm - 360 * floor((pm + 180) / 360)
  let fu = fu_c_$point
  echo "pm_ccii_deg = $&pm"
  echo "fu_ccii_hz = $&fu"

  * LEVELS
  * From the operating point of the voltage-probe run, which keepopinfo keeps as
  * op1, op3 and op5, so that no third operating point is solved.
  let op_index = 2 * $point + 1
  set op_plot = "op$&op_index"
  let vout = {$op_plot}.v(out)
  echo "loop_out_v = $&vout"
end
.endc
.end
