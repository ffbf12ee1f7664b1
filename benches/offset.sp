untrimmed output offset of the filter at code 14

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

* SOURCE AND LOAD
Vsrc source 0 {vdd/2}
Rsrc source in 10k
Cload out 0 20p
Rload out 0 1meg

.include cells/bril_filter.spice
Xfilt in out vcm ibias en_h en_hb icmp c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 vdd 0 bril_filter
Xvcm vcm en_h en_hb vdd 0 bril_vcm
Xcmp icmp 0 bril_bias_sink

.subckt bril_bias_sink icmp vss
* The comparator's bias diode, which takes the bias branch while calibration runs
XMD icmp icmp vss vss sg13_hv_nmos w=2u l=4u
.ends

.control
op
let vos = (v(out) - v(source)) * 1000
echo "vos_mv = $&vos"
.endc
.end
