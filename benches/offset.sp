untrimmed output offset of the filter at code 14

.param code=14
.include benches/supply.inc
.include benches/code.inc

* SOURCE AND LOAD
Vsrc source vss {vdd/2}
Rsrc source in 10k
Cload out vss 20p
Rload out vss 1meg

.include cells/bril_filter.spice
Xfilt in out vcm ibias en_h en_hb icmp c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 vdd vss bril_filter
Xvcm vcm en_h en_hb vdd vss bril_vcm
XMD icmp icmp vss vss sg13_hv_nmos w=2u l=4u  $ the comparator's bias diode, which takes the bias branch

.control
op
let vos = (v(out) - v(source)) * 1000
echo "vos_mv = $&vos"
.endc
.end
