loop gains of the filter op-amp and the CCII- loop, Tian probe

* A1 loop: bril_filter at code 14, opened at A1's inverting input, with the input
* offset by 0, +0.5 and -0.5 V so that out sits at vdd/2 and vdd/2 -+ 0.5 V.
* CCII- loop: A2 and the core with the resistor arrays, Z held at vcm, opened at
* A2's inverting input, with 0 and +-1.2 uA forced into X.

.include cells/bril_filter.spice

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias dc 1u
Ven en_h 0 {vdd}
Venb en_hb 0 0

* CODE 14
Vc4 c4 0 0
Vc3 c3 0 {vdd}
Vc2 c2 0 {vdd}
Vc1 c1 0 {vdd}
Vc0 c0 0 0
Vb4 cb4 0 {vdd}
Vb3 cb3 0 0
Vb2 cb2 0 0
Vb1 cb1 0 0
Vb0 cb0 0 {vdd}

* FILTER WITH THE A1 LOOP OPEN
Vsrc source 0 {vdd/2}
Voffset offset source dc 0
Rsrc offset in 10k
Cload out 0 20p
Rload out 0 1meg
Xfilt in out vcm ibias en_h en_hb icmp c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 vdd 0 x s sa x bril_filter_core
Xvcm vcm en_h en_hb vdd 0 bril_vcm
XMD icmp icmp 0 0 sg13_hv_nmos w=2u l=4u
Vprobe_a sa s dc 0 ac 0
Iprobe_a 0 s dc 0 ac 0

* CCII- WITH ITS LOOP OPEN
Ibias2 vdd ibias2 dc 1u
Xbias2 ibias2 vdd 0 ib1b ib2b vabp1b vabn1b vabp2b vabn2b vdd vdd 0 bril_bias
Xa2 vcm2 xa2 x2 gp2 gn2 ib2b vabp2b vabn2b vdd 0 bril_opamp
Xccii x2 z2 gp2 gn2 vdd 0 bril_ccii_core
Vmid mid 0 {vdd/2}
Rvcm2 mid vcm2 20k
Vz z2 0 {vdd/2}
Vo2 o2 0 {vdd/2}
Rsrc2 mid i2 10k
Xri1 i2 ri1 c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 vdd 0 bril_rseg
Xri2 ri1 ri2 c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 vdd 0 bril_rseg
Xri3 ri2 ri3 c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 vdd 0 bril_rseg
Xri4 ri3 x2 c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 vdd 0 bril_rseg
Xrf1 o2 rf1 c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 vdd 0 bril_rseg
Xrf2 rf1 rf2 c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 vdd 0 bril_rseg
Xrf3 rf2 rf3 c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 vdd 0 bril_rseg
Xrf4 rf3 x2 c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 vdd 0 bril_rseg
XCPX2 x2 0 cparasitic c=0.3p
Iforce 0 x2 dc 0
Vprobe_c xa2 x2 dc 0 ac 0
Iprobe_c 0 x2 dc 0 ac 0

.control
save all

* Phase margins are folded into -180 to 180 degrees, so that a loop whose phase
* has wrapped past -180 at crossover reads negative.

* A1 LOOP
foreach offset 0 0.5 -0.5
  alter Voffset dc = $offset
  alter @Vprobe_a[acmag] = 1
  alter @Iprobe_a[acmag] = 0
  ac dec 20 1 100meg
  let tv = -v(s) / v(sa)
  set voltage_plot = $curplot
  alter @Vprobe_a[acmag] = 0
  alter @Iprobe_a[acmag] = 1
  ac dec 20 1 100meg
  let ti = (1 + i(Vprobe_a)) / (-i(Vprobe_a))
  let tv = {$voltage_plot}.tv
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loop_db = db(loop)
  let loop_phase = 180 / pi * cph(loop)
  meas ac fu_a when loop_db=0
  meas ac phase_a find loop_phase when loop_db=0
  let pm = 180 + phase_a
  let pm = pm - 360 * floor((pm + 180) / 360)
  let fu = fu_a
  echo "pm_filter_deg = $&pm"
  echo "fu_filter_hz = $&fu"
  alter @Iprobe_a[acmag] = 0
end
alter Voffset dc = 0

* CCII- LOOP
foreach force 0 1.2e-6 -1.2e-6
  alter Iforce dc = $force
  alter @Vprobe_c[acmag] = 1
  alter @Iprobe_c[acmag] = 0
  ac dec 20 1 100meg
  let tv = -v(x2) / v(xa2)
  set voltage_plot = $curplot
  alter @Vprobe_c[acmag] = 0
  alter @Iprobe_c[acmag] = 1
  ac dec 20 1 100meg
  let ti = (1 + i(Vprobe_c)) / (-i(Vprobe_c))
  let tv = {$voltage_plot}.tv
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loop_db = db(loop)
  let loop_phase = 180 / pi * cph(loop)
  meas ac fu_c when loop_db=0
  meas ac phase_c find loop_phase when loop_db=0
  let pm = 180 + phase_c
  let pm = pm - 360 * floor((pm + 180) / 360)
  let fu = fu_c
  echo "pm_ccii_deg = $&pm"
  echo "fu_ccii_hz = $&fu"
  alter @Iprobe_c[acmag] = 0
end
.endc
.end
