.subckt bril_opamp_ccii inp inn gp gn ib vabp vabn vdd vss

* BIAS
* ib is sunk by bril_bias, so every current here scales with it
XMB1 ib ib vdd vdd sg13_hv_pmos w=10u l=10u ng=1
XMB2 nb ib vdd vdd sg13_hv_pmos w=10u l=10u ng=1
XMB3A nb nb mb3a vss sg13_hv_nmos w=20u l=10u ng=2
XMB3B mb3a nb mb3b vss sg13_hv_nmos w=20u l=10u ng=2
XMB3C mb3b nb sb vss sg13_hv_nmos w=20u l=10u ng=2
XMB4A nb nb mb4a vss sg13_hv_nmos w=20u l=10u ng=2
XMB4B mb4a nb mb4b vss sg13_hv_nmos w=20u l=10u ng=2
XMB4C mb4b nb sb vss sg13_hv_nmos w=20u l=10u ng=2
XRB sb vss vss rhigh w=1u l=376.5u  $ 533 kOhm, one sink's three in parallel

* TAIL, 4 ib
XMT1 tail ib vdd vdd sg13_hv_pmos w=10u l=10u ng=1
XMT2 tail ib vdd vdd sg13_hv_pmos w=10u l=10u ng=1
XMT3 tail ib vdd vdd sg13_hv_pmos w=10u l=10u ng=1
XMT4 tail ib vdd vdd sg13_hv_pmos w=10u l=10u ng=1

* INPUT PAIR
* 3000 um2 a side for flicker noise
XM1A na inn tail tail sg13_hv_pmos w=100u l=10u ng=10
XM1B na inn tail tail sg13_hv_pmos w=100u l=10u ng=10
XM1C na inn tail tail sg13_hv_pmos w=100u l=10u ng=10
XM2A gn inp tail tail sg13_hv_pmos w=100u l=10u ng=10
XM2B gn inp tail tail sg13_hv_pmos w=100u l=10u ng=10
XM2C gn inp tail tail sg13_hv_pmos w=100u l=10u ng=10

* FOLDING SINKS, 3 ib each
* No cascode, so that gn can sit at the 0.3 V gate of the X pair at ff_hot. The
* source resistors drop about 0.1 V, which divides the sinks' flicker noise by
* 1 + gm R and still leaves them in saturation there.
XM3_1A na nb m3_1a vss sg13_hv_nmos w=20u l=10u ng=2
XM3_1B m3_1a nb m3_1b vss sg13_hv_nmos w=20u l=10u ng=2
XM3_1C m3_1b nb s3 vss sg13_hv_nmos w=20u l=10u ng=2
XM3_2A na nb m3_2a vss sg13_hv_nmos w=20u l=10u ng=2
XM3_2B m3_2a nb m3_2b vss sg13_hv_nmos w=20u l=10u ng=2
XM3_2C m3_2b nb s3 vss sg13_hv_nmos w=20u l=10u ng=2
XM3_3A na nb m3_3a vss sg13_hv_nmos w=20u l=10u ng=2
XM3_3B m3_3a nb m3_3b vss sg13_hv_nmos w=20u l=10u ng=2
XM3_3C m3_3b nb s3 vss sg13_hv_nmos w=20u l=10u ng=2
XM3_4A na nb m3_4a vss sg13_hv_nmos w=20u l=10u ng=2
XM3_4B m3_4a nb m3_4b vss sg13_hv_nmos w=20u l=10u ng=2
XM3_4C m3_4b nb s3 vss sg13_hv_nmos w=20u l=10u ng=2
XM3_5A na nb m3_5a vss sg13_hv_nmos w=20u l=10u ng=2
XM3_5B m3_5a nb m3_5b vss sg13_hv_nmos w=20u l=10u ng=2
XM3_5C m3_5b nb s3 vss sg13_hv_nmos w=20u l=10u ng=2
XM3_6A na nb m3_6a vss sg13_hv_nmos w=20u l=10u ng=2
XM3_6B m3_6a nb m3_6b vss sg13_hv_nmos w=20u l=10u ng=2
XM3_6C m3_6b nb s3 vss sg13_hv_nmos w=20u l=10u ng=2
XM4_1A gn nb m4_1a vss sg13_hv_nmos w=20u l=10u ng=2
XM4_1B m4_1a nb m4_1b vss sg13_hv_nmos w=20u l=10u ng=2
XM4_1C m4_1b nb s4 vss sg13_hv_nmos w=20u l=10u ng=2
XM4_2A gn nb m4_2a vss sg13_hv_nmos w=20u l=10u ng=2
XM4_2B m4_2a nb m4_2b vss sg13_hv_nmos w=20u l=10u ng=2
XM4_2C m4_2b nb s4 vss sg13_hv_nmos w=20u l=10u ng=2
XM4_3A gn nb m4_3a vss sg13_hv_nmos w=20u l=10u ng=2
XM4_3B m4_3a nb m4_3b vss sg13_hv_nmos w=20u l=10u ng=2
XM4_3C m4_3b nb s4 vss sg13_hv_nmos w=20u l=10u ng=2
XM4_4A gn nb m4_4a vss sg13_hv_nmos w=20u l=10u ng=2
XM4_4B m4_4a nb m4_4b vss sg13_hv_nmos w=20u l=10u ng=2
XM4_4C m4_4b nb s4 vss sg13_hv_nmos w=20u l=10u ng=2
XM4_5A gn nb m4_5a vss sg13_hv_nmos w=20u l=10u ng=2
XM4_5B m4_5a nb m4_5b vss sg13_hv_nmos w=20u l=10u ng=2
XM4_5C m4_5b nb s4 vss sg13_hv_nmos w=20u l=10u ng=2
XM4_6A gn nb m4_6a vss sg13_hv_nmos w=20u l=10u ng=2
XM4_6B m4_6a nb m4_6b vss sg13_hv_nmos w=20u l=10u ng=2
XM4_6C m4_6b nb s4 vss sg13_hv_nmos w=20u l=10u ng=2
XR3_1 s3 vss vss rhigh w=1u l=376.5u
XR3_2 s3 vss vss rhigh w=1u l=376.5u
XR3_3 s3 vss vss rhigh w=1u l=376.5u
XR4_1 s4 vss vss rhigh w=1u l=376.5u
XR4_2 s4 vss vss rhigh w=1u l=376.5u
XR4_3 s4 vss vss rhigh w=1u l=376.5u

* SUMMING MIRROR
* self-cascoded, M7 and M8 in triode under the wide M9 and M10
XM7A m7a ma vdd vdd sg13_hv_pmos w=50u l=10u ng=5
XM7B pa ma m7a vdd sg13_hv_pmos w=50u l=10u ng=5
XM9 ma ma pa vdd sg13_hv_pmos w=50u l=2u ng=5
XM8A m8a ma vdd vdd sg13_hv_pmos w=50u l=10u ng=5
XM8B pb ma m8a vdd sg13_hv_pmos w=50u l=10u ng=5
XM10 gp ma pb vdd sg13_hv_pmos w=50u l=2u ng=5

* FLOATING CLASS-AB CONTROL
* Three times A1's W and L: with XRAB2N and XRAB2P in bril_bias these set I_X,
* and their Vt mismatch gave I_X a sigma of about 7% at 2 um.
XMABP gn vabp gp vdd sg13_hv_pmos w=30u l=6u ng=1
XMABN gp vabn gn vss sg13_hv_nmos w=15u l=6u ng=1
* same density as XMABN, so na sits at gn
XMFN ma vabn na vss sg13_hv_nmos w=30u l=6u ng=1
.ends bril_opamp_ccii
