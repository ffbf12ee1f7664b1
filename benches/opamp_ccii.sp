CCII- loop gain of the drawn A2, Tian probe, at code 0 and 0, +1.2 and -1.2 uA into X

* The CCII- half of the stability bench: A2, its Miller cell and the core with
* the resistor arrays, Z held, the loop opened at A2's inverting input.
* Code 0 gave the lower margin of the two ends of the trim range there.

.param code=0
.include benches/supply.inc
.include benches/code.inc

Xbias ibias en_h en_hb ib1 ib2 vabp1 vabn1 vabp2 vabn2 vdd vdd vss bril_bias
Xa2 vcm xa gp gn ib2 vabp2 vabn2 vdd vss bril_opamp_ccii
Xmiller x gp gn ib2 vdd vss bril_miller_ccii
Xccii x z gp gn vdd vss bril_ccii_core
Rvcm 0 vcm 20k
Vz z 0 0
Rsrc 0 in 10k
Xri1 in ri1 c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 vdd vss bril_rseg
Xri2 ri1 ri2 c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 vdd vss bril_rseg
Xri3 ri2 ri3 c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 vdd vss bril_rseg
Xri4 ri3 x c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 vdd vss bril_rseg
Xrf1 0 rf1 c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 vdd vss bril_rseg
Xrf2 rf1 rf2 c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 vdd vss bril_rseg
Xrf3 rf2 rf3 c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 vdd vss bril_rseg
Xrf4 rf3 x c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 vdd vss bril_rseg
XCPX x vss cparasitic c=0.3p
Iforce 0 x dc 0
Vprobe xa x dc 0 ac 0
Iprobe 0 x dc 0 ac 0

.control
save v(x) v(xa) i(Vprobe)

* Each point's measures have names of their own, since a failed meas keeps the
* value of an earlier one. Phase margins are folded into -180 to 180 degrees, so
* that a loop whose phase has wrapped past -180 at crossover reads negative.
foreach point 0 1 2
  if $point = 0
    alter Iforce dc = 0
  end
  if $point = 1
    alter Iforce dc = 1.2e-6
  end
  if $point = 2
    alter Iforce dc = -1.2e-6
  end

  * VOLTAGE PROBE
  alter @Vprobe[acmag] = 1
  alter @Iprobe[acmag] = 0
  ac dec 20 10 10meg
  let tv = -v(x) / v(xa)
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
  echo "pm_ccii_deg = $&pm"
  echo "fu_ccii_hz = $&fu"
end
.endc
.end
