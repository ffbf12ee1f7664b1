.subckt bril_miller out gp gn vss

* PMOS GATE
* The nulling resistor puts the zero in the left half-plane at every output
* level and, at 80 kOhm, near crossover, where its lead holds the margin at ff_hot.
XRZP out zp vss rhigh w=1u l=56.4u  $ 80 kOhm
XCP1 zp gp cap_cmim w=36.5u l=36.5u
XCP2 zp gp cap_cmim w=36.5u l=36.5u
XCP3 zp gp cap_cmim w=36.5u l=36.5u
XCP4 zp gp cap_cmim w=36.5u l=36.5u

* NMOS GATE
XRZN out zn vss rhigh w=1u l=56.4u
XCN1 zn gn cap_cmim w=36.5u l=36.5u
XCN2 zn gn cap_cmim w=36.5u l=36.5u
XCN3 zn gn cap_cmim w=36.5u l=36.5u
XCN4 zn gn cap_cmim w=36.5u l=36.5u
.ends bril_miller
