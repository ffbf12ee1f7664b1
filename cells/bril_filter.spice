* The stability bench opens the A1 loop at sa and the CCII- loop at xa.
.subckt bril_filter_core in out vcm ibias en_h en_hb icmp c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 vdd vss x s sa xa

* BIAS
Xbias ibias en_h en_hb ib1 ib2 vabp1 vabn1 vabp2 vabn2 icmp vdd vss bril_bias

* CCII-
* A2 holds X at vcm; the X pair inside the core is its output stage
Xa2 vcm xa gp2 gn2 ib2 vabp2 vabn2 vdd vss bril_opamp_ccii
Xmiller2 x gp2 gn2 ib2 vdd vss bril_miller_ccii
Xcore x s gp2 gn2 vdd vss bril_ccii_core

* INTEGRATOR
Xa1 vcm sa gp1 gn1 ib1 vabp1 vabn1 vdd vss bril_opamp
Xmiller1 out gp1 gn1 vss bril_miller
Xout gp1 gn1 out vdd vss bril_outpair

* OUTPUT-PAIR GATES OFF WITH EN LOW
Xpd1 gp1 gn1 en_h en_hb vdd vss bril_pdclamp
Xpd2 gp2 gn2 en_h en_hb vdd vss bril_pdclamp

* RIN, FOUR SEGMENTS
Xri1 in ri1 c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 vdd vss bril_rseg
Xri2 ri1 ri2 c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 vdd vss bril_rseg
Xri3 ri2 ri3 c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 vdd vss bril_rseg
Xri4 ri3 x c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 vdd vss bril_rseg

* RF, FOUR SEGMENTS
Xrf1 out rf1 c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 vdd vss bril_rseg
Xrf2 rf1 rf2 c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 vdd vss bril_rseg
Xrf3 rf2 rf3 c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 vdd vss bril_rseg
Xrf4 rf3 x c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 vdd vss bril_rseg

* INTEGRATING CAPACITOR
* 25 units of 2 pF, top plates on s
XC1 s out cap_cmim w=36.5u l=36.5u
XC2 s out cap_cmim w=36.5u l=36.5u
XC3 s out cap_cmim w=36.5u l=36.5u
XC4 s out cap_cmim w=36.5u l=36.5u
XC5 s out cap_cmim w=36.5u l=36.5u
XC6 s out cap_cmim w=36.5u l=36.5u
XC7 s out cap_cmim w=36.5u l=36.5u
XC8 s out cap_cmim w=36.5u l=36.5u
XC9 s out cap_cmim w=36.5u l=36.5u
XC10 s out cap_cmim w=36.5u l=36.5u
XC11 s out cap_cmim w=36.5u l=36.5u
XC12 s out cap_cmim w=36.5u l=36.5u
XC13 s out cap_cmim w=36.5u l=36.5u
XC14 s out cap_cmim w=36.5u l=36.5u
XC15 s out cap_cmim w=36.5u l=36.5u
XC16 s out cap_cmim w=36.5u l=36.5u
XC17 s out cap_cmim w=36.5u l=36.5u
XC18 s out cap_cmim w=36.5u l=36.5u
XC19 s out cap_cmim w=36.5u l=36.5u
XC20 s out cap_cmim w=36.5u l=36.5u
XC21 s out cap_cmim w=36.5u l=36.5u
XC22 s out cap_cmim w=36.5u l=36.5u
XC23 s out cap_cmim w=36.5u l=36.5u
XC24 s out cap_cmim w=36.5u l=36.5u
XC25 s out cap_cmim w=36.5u l=36.5u

* WIRE LOADS
XCPX x vss cparasitic c=0.3p
XCPS s vss cparasitic c=0.3p
XCPO out vss cparasitic c=0.5p
XCPI1 ri1 vss cparasitic c=0.05p
XCPI2 ri2 vss cparasitic c=0.05p
XCPI3 ri3 vss cparasitic c=0.05p
XCPF1 rf1 vss cparasitic c=0.05p
XCPF2 rf2 vss cparasitic c=0.05p
XCPF3 rf3 vss cparasitic c=0.05p
.ends bril_filter_core

.subckt bril_filter in out vcm ibias en_h en_hb icmp c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 vdd vss
Xpath in out vcm ibias en_h en_hb icmp c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 vdd vss x s s x bril_filter_core
.ends bril_filter
