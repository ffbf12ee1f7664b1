.subckt bril in out ibias clk rst_n en code4 code3 code2 code1 code0 done vdd vddd vss

* CALIBRATION AND LOGIC
Xcal clk rst_n en code4 code3 code2 code1 code0 done en_h en_hb c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 icmp vdd vddd vss bril_cal

* SIGNAL PATH
Xfilt in out vcm ibias en_h en_hb icmp c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 vdd vss bril_filter

* MID-SUPPLY
Xvcm vcm en_h en_hb vdd vss bril_vcm

* WIRE LOADS
* The code lines run along all nine segments.
XCPC4 c4 vss cparasitic c=0.4p
XCPC3 c3 vss cparasitic c=0.4p
XCPC2 c2 vss cparasitic c=0.4p
XCPC1 c1 vss cparasitic c=0.4p
XCPC0 c0 vss cparasitic c=0.4p
XCPB4 cb4 vss cparasitic c=0.4p
XCPB3 cb3 vss cparasitic c=0.4p
XCPB2 cb2 vss cparasitic c=0.4p
XCPB1 cb1 vss cparasitic c=0.4p
XCPB0 cb0 vss cparasitic c=0.4p
XCPV vcm vss cparasitic c=0.5p
.ends bril
