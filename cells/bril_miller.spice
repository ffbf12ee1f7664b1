.subckt bril_miller out gp gn vss

* PMOS GATE
* The nulling resistor puts the zero in the left half-plane at every output
* level, near crossover at ff_hot, where its lead holds the margin. With 80 kOhm
* the output pair and the resistor closed a local loop that oscillated at
* 13 MHz while the pair carried 0.4 mA during power-up, so Rz stays at 40 kOhm
* and Cc grows to 16 pF to hold the crossover down.
XRZP out zp vss rhigh w=1u l=28.2u  $ 40 kOhm
XCP1 zp gp cap_cmim w=36.5u l=36.5u
XCP2 zp gp cap_cmim w=36.5u l=36.5u
XCP3 zp gp cap_cmim w=36.5u l=36.5u
XCP4 zp gp cap_cmim w=36.5u l=36.5u
XCP5 zp gp cap_cmim w=36.5u l=36.5u
XCP6 zp gp cap_cmim w=36.5u l=36.5u
XCP7 zp gp cap_cmim w=36.5u l=36.5u
XCP8 zp gp cap_cmim w=36.5u l=36.5u

* NMOS GATE
XRZN out zn vss rhigh w=1u l=28.2u
XCN1 zn gn cap_cmim w=36.5u l=36.5u
XCN2 zn gn cap_cmim w=36.5u l=36.5u
XCN3 zn gn cap_cmim w=36.5u l=36.5u
XCN4 zn gn cap_cmim w=36.5u l=36.5u
XCN5 zn gn cap_cmim w=36.5u l=36.5u
XCN6 zn gn cap_cmim w=36.5u l=36.5u
XCN7 zn gn cap_cmim w=36.5u l=36.5u
XCN8 zn gn cap_cmim w=36.5u l=36.5u
.ends bril_miller
