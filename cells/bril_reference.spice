.subckt bril_reference in out vcm ibias vdd vss

* BIAS
* always on; the comparator branch is shorted to vdd
Xbias ibias vdd vss ib1 ib2 vabp1 vabn1 vabp2 vabn2 vdd vdd vss bril_bias

* OP-AMP
Xa1 vcm s gp gn ib1 vabp1 vabn1 vdd vss bril_opamp
Xmiller out gp gn vss bril_miller
Xout gp gn out vdd vss bril_outpair

* RESISTORS
* 31.8 MOhm each, four rhigh units of 7.95 MOhm
XRI1 in ri1 vss rhigh w=0.5u l=2923u
XRI2 ri1 ri2 vss rhigh w=0.5u l=2923u
XRI3 ri2 ri3 vss rhigh w=0.5u l=2923u
XRI4 ri3 s vss rhigh w=0.5u l=2923u
XRF1 out rf1 vss rhigh w=0.5u l=2923u
XRF2 rf1 rf2 vss rhigh w=0.5u l=2923u
XRF3 rf2 rf3 vss rhigh w=0.5u l=2923u
XRF4 rf3 s vss rhigh w=0.5u l=2923u

* CAPACITOR, 25 UNITS OF 2 PF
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
.ends bril_reference
