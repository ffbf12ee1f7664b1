.subckt bril_miller out gp gn vss

* PMOS GATE
* The nulling resistor puts the zero in the left half-plane at every output
* level. 25 kOhm sets the margin at ff_hot. Larger values oscillated at power-up
* while the output pair still carried milliamperes, which A1's start-up hold
* now prevents.
XRZP out zp vss rhigh w=1u l=17.6u  $ 25 kOhm
XCP1 zp gp cap_cmim w=36.5u l=36.5u
XCP2 zp gp cap_cmim w=36.5u l=36.5u
XCP3 zp gp cap_cmim w=36.5u l=36.5u
XCP4 zp gp cap_cmim w=36.5u l=36.5u
XCP5 zp gp cap_cmim w=36.5u l=36.5u
XCP6 zp gp cap_cmim w=36.5u l=36.5u
XCP7 zp gp cap_cmim w=36.5u l=36.5u
XCP8 zp gp cap_cmim w=36.5u l=36.5u
XCP9 zp gp cap_cmim w=36.5u l=36.5u
XCP10 zp gp cap_cmim w=36.5u l=36.5u
XCP11 zp gp cap_cmim w=36.5u l=36.5u
XCP12 zp gp cap_cmim w=36.5u l=36.5u

* NMOS GATE
XRZN out zn vss rhigh w=1u l=17.6u
XCN1 zn gn cap_cmim w=36.5u l=36.5u
XCN2 zn gn cap_cmim w=36.5u l=36.5u
XCN3 zn gn cap_cmim w=36.5u l=36.5u
XCN4 zn gn cap_cmim w=36.5u l=36.5u
XCN5 zn gn cap_cmim w=36.5u l=36.5u
XCN6 zn gn cap_cmim w=36.5u l=36.5u
XCN7 zn gn cap_cmim w=36.5u l=36.5u
XCN8 zn gn cap_cmim w=36.5u l=36.5u
XCN9 zn gn cap_cmim w=36.5u l=36.5u
XCN10 zn gn cap_cmim w=36.5u l=36.5u
XCN11 zn gn cap_cmim w=36.5u l=36.5u
XCN12 zn gn cap_cmim w=36.5u l=36.5u
.ends bril_miller
