.subckt bril_miller out gp gn vss

* PMOS GATE
* The nulling resistor puts the zero in the left half-plane at every output
* level. While A1's folding sinks still charge their gates at power-up, the
* output pair carries up to 2 mA, and with it the pair and Rz close a local
* loop through the gate capacitance that oscillated at 40 kOhm and 25 kOhm
* (ff, wcs, 3.6 V, 0 C). Rz stays at 20 kOhm, and Cc is 24 pF a side to hold
* the margin at ff_hot.
XRZP out zp vss rhigh w=1u l=14.1u  $ 20 kOhm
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
XRZN out zn vss rhigh w=1u l=14.1u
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
