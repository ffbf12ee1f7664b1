A2 input-referred offset, X against Y in the CCII- loop of the drawn op-amp

* A2, its Miller cell and the core, with Y and Z at mid-supply and the two
* resistor arrays as their value at code 14, since only their DC load on X
* matters here. The offset reaches the filter's output doubled, as A1's does.

.include benches/supply.inc

Xbias ibias en_h en_hb ib1 ib2 vabp1 vabn1 vabp2 vabn2 vdd vdd vss bril_bias
Xa2 0 x gp gn ib2 vabp2 vabn2 vdd vss bril_opamp_ccii
Xmiller x gp gn ib2 vdd vss bril_miller_ccii
Xccii x z gp gn vdd vss bril_ccii_core
Vz z 0 0
Rin x 0 1meg
Rf x 0 1meg

.control
op
let vos_a2_mv = 1000 * v(x)
echo "vos_a2_mv = $&vos_a2_mv"
.endc
.end
