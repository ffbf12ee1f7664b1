A1 input-referred offset, the drawn op-amp as a follower at mid-supply

* A1 with its Miller cell and output pair, out fed back to the inverting input,
* the load of the filter's output. The offset doubles at the filter's output,
* whose 1 + Rf/Rin is 2 at DC.

.include benches/supply.inc
Xbias ibias en_h en_hb ib1 ib2 vabp1 vabn1 vabp2 vabn2 vdd vdd vss bril_bias
Xa1 0 out gp gn ib1 vabp1 vabn1 vdd vss bril_opamp
Xmiller out gp gn vss bril_miller
Xout gp gn out vdd vss bril_outpair
Cload out vss 20p
Rload out vss 1meg

.control
op
let vos_a1_mv = 1000 * v(out)
echo "vos_a1_mv = $&vos_a1_mv"
.endc
.end
