.subckt bril_opamp inp inn out gp gn ib vabp vabn vdd vss

* BIAS
* ib is sunk by bril_bias, so every current here scales with it
XMB1 ib ib vdd vdd sg13_hv_pmos w=10u l=10u ng=1
XMB2 nb ib vdd vdd sg13_hv_pmos w=10u l=10u ng=1
XMB3A nb nb mb3a vss sg13_hv_nmos w=20u l=10u ng=2
XMB3B mb3a nb mb3b vss sg13_hv_nmos w=20u l=10u ng=2
XMB3C mb3b nb vss vss sg13_hv_nmos w=20u l=10u ng=2
XMB4A nb nb mb4a vss sg13_hv_nmos w=20u l=10u ng=2
XMB4B mb4a nb mb4b vss sg13_hv_nmos w=20u l=10u ng=2
XMB4C mb4b nb vss vss sg13_hv_nmos w=20u l=10u ng=2

* TAIL, 4 ib
XMT1 tail ib vdd vdd sg13_hv_pmos w=10u l=10u ng=1
XMT2 tail ib vdd vdd sg13_hv_pmos w=10u l=10u ng=1
XMT3 tail ib vdd vdd sg13_hv_pmos w=10u l=10u ng=1
XMT4 tail ib vdd vdd sg13_hv_pmos w=10u l=10u ng=1

* INPUT PAIR
* 3000 um2 a side for the flicker noise of A2
XM1A na inn tail tail sg13_hv_pmos w=100u l=10u ng=10
XM1B na inn tail tail sg13_hv_pmos w=100u l=10u ng=10
XM1C na inn tail tail sg13_hv_pmos w=100u l=10u ng=10
XM2A gn inp tail tail sg13_hv_pmos w=100u l=10u ng=10
XM2B gn inp tail tail sg13_hv_pmos w=100u l=10u ng=10
XM2C gn inp tail tail sg13_hv_pmos w=100u l=10u ng=10

* FOLDING SINKS, 3 ib each
* no cascode, so that gn can sit at the 0.3 V gate of the X pair at ff_hot
XM3_1A na nb m31a vss sg13_hv_nmos w=20u l=10u ng=2
XM3_1B m31a nb m31b vss sg13_hv_nmos w=20u l=10u ng=2
XM3_1C m31b nb vss vss sg13_hv_nmos w=20u l=10u ng=2
XM3_2A na nb m32a vss sg13_hv_nmos w=20u l=10u ng=2
XM3_2B m32a nb m32b vss sg13_hv_nmos w=20u l=10u ng=2
XM3_2C m32b nb vss vss sg13_hv_nmos w=20u l=10u ng=2
XM3_3A na nb m33a vss sg13_hv_nmos w=20u l=10u ng=2
XM3_3B m33a nb m33b vss sg13_hv_nmos w=20u l=10u ng=2
XM3_3C m33b nb vss vss sg13_hv_nmos w=20u l=10u ng=2
XM3_4A na nb m34a vss sg13_hv_nmos w=20u l=10u ng=2
XM3_4B m34a nb m34b vss sg13_hv_nmos w=20u l=10u ng=2
XM3_4C m34b nb vss vss sg13_hv_nmos w=20u l=10u ng=2
XM3_5A na nb m35a vss sg13_hv_nmos w=20u l=10u ng=2
XM3_5B m35a nb m35b vss sg13_hv_nmos w=20u l=10u ng=2
XM3_5C m35b nb vss vss sg13_hv_nmos w=20u l=10u ng=2
XM3_6A na nb m36a vss sg13_hv_nmos w=20u l=10u ng=2
XM3_6B m36a nb m36b vss sg13_hv_nmos w=20u l=10u ng=2
XM3_6C m36b nb vss vss sg13_hv_nmos w=20u l=10u ng=2
XM4_1A gn nb m41a vss sg13_hv_nmos w=20u l=10u ng=2
XM4_1B m41a nb m41b vss sg13_hv_nmos w=20u l=10u ng=2
XM4_1C m41b nb vss vss sg13_hv_nmos w=20u l=10u ng=2
XM4_2A gn nb m42a vss sg13_hv_nmos w=20u l=10u ng=2
XM4_2B m42a nb m42b vss sg13_hv_nmos w=20u l=10u ng=2
XM4_2C m42b nb vss vss sg13_hv_nmos w=20u l=10u ng=2
XM4_3A gn nb m43a vss sg13_hv_nmos w=20u l=10u ng=2
XM4_3B m43a nb m43b vss sg13_hv_nmos w=20u l=10u ng=2
XM4_3C m43b nb vss vss sg13_hv_nmos w=20u l=10u ng=2
XM4_4A gn nb m44a vss sg13_hv_nmos w=20u l=10u ng=2
XM4_4B m44a nb m44b vss sg13_hv_nmos w=20u l=10u ng=2
XM4_4C m44b nb vss vss sg13_hv_nmos w=20u l=10u ng=2
XM4_5A gn nb m45a vss sg13_hv_nmos w=20u l=10u ng=2
XM4_5B m45a nb m45b vss sg13_hv_nmos w=20u l=10u ng=2
XM4_5C m45b nb vss vss sg13_hv_nmos w=20u l=10u ng=2
XM4_6A gn nb m46a vss sg13_hv_nmos w=20u l=10u ng=2
XM4_6B m46a nb m46b vss sg13_hv_nmos w=20u l=10u ng=2
XM4_6C m46b nb vss vss sg13_hv_nmos w=20u l=10u ng=2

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

* COMPENSATION
* Miller through a follower, so that no feedforward path from gn to out exists;
* at 10 nA in the X pair that zero would sit below crossover
XMB5 fb ib vdd vdd sg13_hv_pmos w=10u l=10u ng=1
XMB6 fb ib vdd vdd sg13_hv_pmos w=10u l=10u ng=1
XMB7 fb ib vdd vdd sg13_hv_pmos w=10u l=10u ng=1
XMB8 fb ib vdd vdd sg13_hv_pmos w=10u l=10u ng=1
XMF vss out fb fb sg13_hv_pmos w=100u l=1u ng=10
XCC1 fb gn cap_cmim w=36.5u l=36.5u
XCC2 fb gn cap_cmim w=36.5u l=36.5u
XCC3 fb gp cap_cmim w=36.5u l=36.5u
XCC4 fb gp cap_cmim w=36.5u l=36.5u
XCC5 fb gp cap_cmim w=36.5u l=36.5u
XCC6 fb gp cap_cmim w=36.5u l=36.5u
.ends bril_opamp
