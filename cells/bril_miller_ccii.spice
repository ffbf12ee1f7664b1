.subckt bril_miller_ccii x gp gn ib vdd vss

* FOLLOWER, 4 ib
* The capacitors hang on a follower of X, so that no feedforward path from the
* gates to X exists. At 10 nA in the X pair that zero would sit below crossover.
XMB1 fb ib vdd vdd sg13_hv_pmos w=10u l=10u ng=1
XMB2 fb ib vdd vdd sg13_hv_pmos w=10u l=10u ng=1
XMB3 fb ib vdd vdd sg13_hv_pmos w=10u l=10u ng=1
XMB4 fb ib vdd vdd sg13_hv_pmos w=10u l=10u ng=1
XMF vss x fb fb sg13_hv_pmos w=100u l=1u ng=10

* CAPACITORS
* Half of the 20 pF goes to gn. At 1.2 uA out of X the class-AB pair couples gn
* to gp through a pole near 30 kHz, and gn needs its own share to hold the margin.
* 16 pF held 60 degrees with A2 at 125 nA; with 188 nA it takes 20 pF to hold it
* with 1.2 uA into ibias.
XCN1 fb gn cap_cmim w=36.5u l=36.5u
XCN2 fb gn cap_cmim w=36.5u l=36.5u
XCN3 fb gn cap_cmim w=36.5u l=36.5u
XCN4 fb gn cap_cmim w=36.5u l=36.5u
XCN5 fb gn cap_cmim w=36.5u l=36.5u
XCP1 fb gp cap_cmim w=36.5u l=36.5u
XCP2 fb gp cap_cmim w=36.5u l=36.5u
XCP3 fb gp cap_cmim w=36.5u l=36.5u
XCP4 fb gp cap_cmim w=36.5u l=36.5u
XCP5 fb gp cap_cmim w=36.5u l=36.5u
.ends bril_miller_ccii
