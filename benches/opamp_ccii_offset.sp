A2 input-referred offset, X against Y in the CCII- loop of the drawn op-amp

* A2, its Miller cell and the core with the resistor arrays at code 14, Y, Z and
* both far ends of the arrays at mid-supply. The offset reaches the filter's
* output doubled, as A1's does.

.param code=14
.include benches/supply.inc
.include benches/code.inc

Xbias ibias en_h en_hb ib1 ib2 vabp1 vabn1 vabp2 vabn2 vdd vdd vss bril_bias
Xa2 0 x gp gn ib2 vabp2 vabn2 vdd vss bril_opamp_ccii
Xmiller x gp gn ib2 vdd vss bril_miller_ccii
Xccii x z gp gn vdd vss bril_ccii_core
Vz z 0 0
Xri1 0 ri1 c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 vdd vss bril_rseg
Xri2 ri1 ri2 c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 vdd vss bril_rseg
Xri3 ri2 ri3 c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 vdd vss bril_rseg
Xri4 ri3 x c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 vdd vss bril_rseg
Xrf1 0 rf1 c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 vdd vss bril_rseg
Xrf2 rf1 rf2 c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 vdd vss bril_rseg
Xrf3 rf2 rf3 c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 vdd vss bril_rseg
Xrf4 rf3 x c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 vdd vss bril_rseg

.control
op
let vos_a2_mv = 1000 * v(x)
echo "vos_a2_mv = $&vos_a2_mv"
.endc
.end
