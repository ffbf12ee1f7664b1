.subckt bril_opamp inp inn gp gn ib vabp vabn vdd vss

* BIAS
* ib is sunk by bril_bias, so every current here scales with it
XMB1 ib ib vdd vdd sg13_hv_pmos w=10u l=10u ng=1
XMB2 nb ib vdd vdd sg13_hv_pmos w=10u l=10u ng=1
XMB3A nb nb mb3a vss sg13_hv_nmos w=10u l=10u ng=1
XMB3B mb3a nb mb3b vss sg13_hv_nmos w=10u l=10u ng=1
XMB3C mb3b nb sb vss sg13_hv_nmos w=10u l=10u ng=1
XRB sb vss vss rhigh w=1u l=105.9u  $ 150 kOhm, as each sink unit

* TAIL REFERENCE
* The tail is mirrored from a copy of a sink unit, so that at power-up the input
* pair can't put more current into gn than the sinks, whose gates charge slowly
* on ib, can take out. Fed from ib, the tail drove gn1 to 1.8 V while nb rose,
* and the output pair carried 1.6 mA for tens of microseconds.
XMTRA tb nb mtra vss sg13_hv_nmos w=10u l=10u ng=1
XMTRB mtra nb mtrb vss sg13_hv_nmos w=10u l=10u ng=1
XMTRC mtrb nb str vss sg13_hv_nmos w=10u l=10u ng=1
XRTR str vss vss rhigh w=1u l=105.9u
XMTD tb tb vdd vdd sg13_hv_pmos w=10u l=10u ng=1

* START-UP HOLD
* A copy of two sink units against one ib: hold stays high, and the output-pair
* gates stay off, until the sinks carry half their current. While nb still rose,
* out followed vcm up through the supply ramp and the Miller capacitors lifted
* gn1 with it, so the output pair conducted from both sides.
XMDA1 hold nb mda1 vss sg13_hv_nmos w=10u l=10u ng=1
XMDB1 mda1 nb mdb1 vss sg13_hv_nmos w=10u l=10u ng=1
XMDC1 mdb1 nb sd vss sg13_hv_nmos w=10u l=10u ng=1
XMDA2 hold nb mda2 vss sg13_hv_nmos w=10u l=10u ng=1
XMDB2 mda2 nb mdb2 vss sg13_hv_nmos w=10u l=10u ng=1
XMDC2 mdb2 nb sd vss sg13_hv_nmos w=10u l=10u ng=1
XRD1 sd vss vss rhigh w=1u l=105.9u
XRD2 sd vss vss rhigh w=1u l=105.9u
XMDP hold ib vdd vdd sg13_hv_pmos w=10u l=10u ng=1
XMHI holdb hold vss vss sg13_hv_nmos w=1u l=1u ng=1
XMHP holdb ib vdd vdd sg13_hv_pmos w=10u l=10u ng=1
XMHN gn hold vss vss sg13_hv_nmos w=1u l=1u ng=1
XMHPP gp holdb vdd vdd sg13_hv_pmos w=1u l=1u ng=1
* the class-AB pair too, or it conducts between the two held gates
XMHAN vabn hold vss vss sg13_hv_nmos w=1u l=1u ng=1
XMHAP vabp holdb vdd vdd sg13_hv_pmos w=1u l=1u ng=1

* TAIL, 8 ib
XMT1 tail tb vdd vdd sg13_hv_pmos w=10u l=10u ng=1
XMT2 tail tb vdd vdd sg13_hv_pmos w=10u l=10u ng=1
XMT3 tail tb vdd vdd sg13_hv_pmos w=10u l=10u ng=1
XMT4 tail tb vdd vdd sg13_hv_pmos w=10u l=10u ng=1
XMT5 tail tb vdd vdd sg13_hv_pmos w=10u l=10u ng=1
XMT6 tail tb vdd vdd sg13_hv_pmos w=10u l=10u ng=1
XMT7 tail tb vdd vdd sg13_hv_pmos w=10u l=10u ng=1
XMT8 tail tb vdd vdd sg13_hv_pmos w=10u l=10u ng=1

* INPUT PAIR
* W/L of 120 a side at 3000 um2 keeps the pair near weak inversion, for gm at 4 ib
XM1A na inn tail tail sg13_hv_pmos w=100u l=5u ng=10
XM1B na inn tail tail sg13_hv_pmos w=100u l=5u ng=10
XM1C na inn tail tail sg13_hv_pmos w=100u l=5u ng=10
XM1D na inn tail tail sg13_hv_pmos w=100u l=5u ng=10
XM1E na inn tail tail sg13_hv_pmos w=100u l=5u ng=10
XM1F na inn tail tail sg13_hv_pmos w=100u l=5u ng=10
XM2A gn inp tail tail sg13_hv_pmos w=100u l=5u ng=10
XM2B gn inp tail tail sg13_hv_pmos w=100u l=5u ng=10
XM2C gn inp tail tail sg13_hv_pmos w=100u l=5u ng=10
XM2D gn inp tail tail sg13_hv_pmos w=100u l=5u ng=10
XM2E gn inp tail tail sg13_hv_pmos w=100u l=5u ng=10
XM2F gn inp tail tail sg13_hv_pmos w=100u l=5u ng=10

* FOLDING SINKS, 5 ib each
* 0.15 V across the source resistors, so the sinks add little to the input pair's
* thermal noise
XM3_1A na nb m3_1a vss sg13_hv_nmos w=10u l=10u ng=1
XM3_1B m3_1a nb m3_1b vss sg13_hv_nmos w=10u l=10u ng=1
XM3_1C m3_1b nb s3 vss sg13_hv_nmos w=10u l=10u ng=1
XM3_2A na nb m3_2a vss sg13_hv_nmos w=10u l=10u ng=1
XM3_2B m3_2a nb m3_2b vss sg13_hv_nmos w=10u l=10u ng=1
XM3_2C m3_2b nb s3 vss sg13_hv_nmos w=10u l=10u ng=1
XM3_3A na nb m3_3a vss sg13_hv_nmos w=10u l=10u ng=1
XM3_3B m3_3a nb m3_3b vss sg13_hv_nmos w=10u l=10u ng=1
XM3_3C m3_3b nb s3 vss sg13_hv_nmos w=10u l=10u ng=1
XM3_4A na nb m3_4a vss sg13_hv_nmos w=10u l=10u ng=1
XM3_4B m3_4a nb m3_4b vss sg13_hv_nmos w=10u l=10u ng=1
XM3_4C m3_4b nb s3 vss sg13_hv_nmos w=10u l=10u ng=1
XM3_5A na nb m3_5a vss sg13_hv_nmos w=10u l=10u ng=1
XM3_5B m3_5a nb m3_5b vss sg13_hv_nmos w=10u l=10u ng=1
XM3_5C m3_5b nb s3 vss sg13_hv_nmos w=10u l=10u ng=1
XM4_1A gn nb m4_1a vss sg13_hv_nmos w=10u l=10u ng=1
XM4_1B m4_1a nb m4_1b vss sg13_hv_nmos w=10u l=10u ng=1
XM4_1C m4_1b nb s4 vss sg13_hv_nmos w=10u l=10u ng=1
XM4_2A gn nb m4_2a vss sg13_hv_nmos w=10u l=10u ng=1
XM4_2B m4_2a nb m4_2b vss sg13_hv_nmos w=10u l=10u ng=1
XM4_2C m4_2b nb s4 vss sg13_hv_nmos w=10u l=10u ng=1
XM4_3A gn nb m4_3a vss sg13_hv_nmos w=10u l=10u ng=1
XM4_3B m4_3a nb m4_3b vss sg13_hv_nmos w=10u l=10u ng=1
XM4_3C m4_3b nb s4 vss sg13_hv_nmos w=10u l=10u ng=1
XM4_4A gn nb m4_4a vss sg13_hv_nmos w=10u l=10u ng=1
XM4_4B m4_4a nb m4_4b vss sg13_hv_nmos w=10u l=10u ng=1
XM4_4C m4_4b nb s4 vss sg13_hv_nmos w=10u l=10u ng=1
XM4_5A gn nb m4_5a vss sg13_hv_nmos w=10u l=10u ng=1
XM4_5B m4_5a nb m4_5b vss sg13_hv_nmos w=10u l=10u ng=1
XM4_5C m4_5b nb s4 vss sg13_hv_nmos w=10u l=10u ng=1
XR3_1 s3 vss vss rhigh w=1u l=105.9u
XR3_2 s3 vss vss rhigh w=1u l=105.9u
XR3_3 s3 vss vss rhigh w=1u l=105.9u
XR3_4 s3 vss vss rhigh w=1u l=105.9u
XR3_5 s3 vss vss rhigh w=1u l=105.9u
XR4_1 s4 vss vss rhigh w=1u l=105.9u
XR4_2 s4 vss vss rhigh w=1u l=105.9u
XR4_3 s4 vss vss rhigh w=1u l=105.9u
XR4_4 s4 vss vss rhigh w=1u l=105.9u
XR4_5 s4 vss vss rhigh w=1u l=105.9u

* SUMMING MIRROR
* self-cascoded, M7 and M8 in triode under the wide M9 and M10
XM7A m7a ma vdd vdd sg13_hv_pmos w=50u l=10u ng=5
XM7B pa ma m7a vdd sg13_hv_pmos w=50u l=10u ng=5
XM9 ma ma pa vdd sg13_hv_pmos w=50u l=2u ng=5
XM8A m8a ma vdd vdd sg13_hv_pmos w=50u l=10u ng=5
XM8B pb ma m8a vdd sg13_hv_pmos w=50u l=10u ng=5
XM10 gp ma pb vdd sg13_hv_pmos w=50u l=2u ng=5

* FLOATING CLASS-AB CONTROL
XMABP gn vabp gp vdd sg13_hv_pmos w=10u l=2u ng=1
XMABN gp vabn gn vss sg13_hv_nmos w=5u l=2u ng=1
* same density as XMABN, so na sits at gn
XMFN ma vabn na vss sg13_hv_nmos w=10u l=2u ng=1
.ends bril_opamp
