.subckt bril_bias ibias en_h en_hb ib1 ib2 vabp1 vabn1 vabp2 vabn2 icmp vdd vss

* INPUT
* 1 uA into eight units of 125 nA
XMR1 ibias ibias vss vss sg13_hv_nmos w=2u l=4u ng=1
XMR2 ibias ibias vss vss sg13_hv_nmos w=2u l=4u ng=1
XMR3 ibias ibias vss vss sg13_hv_nmos w=2u l=4u ng=1
XMR4 ibias ibias vss vss sg13_hv_nmos w=2u l=4u ng=1
XMR5 ibias ibias vss vss sg13_hv_nmos w=2u l=4u ng=1
XMR6 ibias ibias vss vss sg13_hv_nmos w=2u l=4u ng=1
XMR7 ibias ibias vss vss sg13_hv_nmos w=2u l=4u ng=1
XMR8 ibias ibias vss vss sg13_hv_nmos w=2u l=4u ng=1

* POWER-DOWN
XMSN ibias en_hb vss vss sg13_hv_nmos w=2u l=0.45u ng=1
XMSP pref en_h vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1

* OUTPUTS OFF WITH EN LOW
* The class-AB bias nodes would float, and with them the output pairs of A1 and A2.
XMSB1 ib1 en_h vdd vdd sg13_hv_pmos w=1u l=1u ng=1
XMSB2 ib2 en_h vdd vdd sg13_hv_pmos w=1u l=1u ng=1
XMSN1 vabn1 en_hb vss vss sg13_hv_nmos w=1u l=1u ng=1
XMSP1 vabp1 en_h vdd vdd sg13_hv_pmos w=1u l=1u ng=1
XMSN2 vabn2 en_hb vss vss sg13_hv_nmos w=1u l=1u ng=1  $ about 1 pA at 70 C against 28 nA
XMSP2 vabp2 en_h vdd vdd sg13_hv_pmos w=1u l=1u ng=1

* PMOS REFERENCE, 1 uA
XMN1 pref ibias vss vss sg13_hv_nmos w=2u l=4u ng=1
XMN2 pref ibias vss vss sg13_hv_nmos w=2u l=4u ng=1
XMN3 pref ibias vss vss sg13_hv_nmos w=2u l=4u ng=1
XMN4 pref ibias vss vss sg13_hv_nmos w=2u l=4u ng=1
XMN5 pref ibias vss vss sg13_hv_nmos w=2u l=4u ng=1
XMN6 pref ibias vss vss sg13_hv_nmos w=2u l=4u ng=1
XMN7 pref ibias vss vss sg13_hv_nmos w=2u l=4u ng=1
XMN8 pref ibias vss vss sg13_hv_nmos w=2u l=4u ng=1
XMP1 pref pref vdd vdd sg13_hv_pmos w=4u l=4u ng=1
XMP2 pref pref vdd vdd sg13_hv_pmos w=4u l=4u ng=1
XMP3 pref pref vdd vdd sg13_hv_pmos w=4u l=4u ng=1
XMP4 pref pref vdd vdd sg13_hv_pmos w=4u l=4u ng=1
XMP5 pref pref vdd vdd sg13_hv_pmos w=4u l=4u ng=1
XMP6 pref pref vdd vdd sg13_hv_pmos w=4u l=4u ng=1
XMP7 pref pref vdd vdd sg13_hv_pmos w=4u l=4u ng=1
XMP8 pref pref vdd vdd sg13_hv_pmos w=4u l=4u ng=1

* A1 OP-AMP, 1 uA
XMI1_1 ib1 ibias vss vss sg13_hv_nmos w=2u l=4u ng=1
XMI1_2 ib1 ibias vss vss sg13_hv_nmos w=2u l=4u ng=1
XMI1_3 ib1 ibias vss vss sg13_hv_nmos w=2u l=4u ng=1
XMI1_4 ib1 ibias vss vss sg13_hv_nmos w=2u l=4u ng=1
XMI1_5 ib1 ibias vss vss sg13_hv_nmos w=2u l=4u ng=1
XMI1_6 ib1 ibias vss vss sg13_hv_nmos w=2u l=4u ng=1
XMI1_7 ib1 ibias vss vss sg13_hv_nmos w=2u l=4u ng=1
XMI1_8 ib1 ibias vss vss sg13_hv_nmos w=2u l=4u ng=1

* A2 OP-AMP, 188 nA
* 1.5 times the old eighth of A1: at 0.8 uA into ibias the old A2 let X move 54 mV
* on the step bench at ff_hot. Its compensation grew with it, so the CCII- loop
* keeps its margin at 1.2 uA.
XMI2 ib2 ibias vss vss sg13_hv_nmos w=3u l=4u ng=1

* COMPARATOR, 1 uA
XMC1 icmp pref vdd vdd sg13_hv_pmos w=4u l=4u ng=1
XMC2 icmp pref vdd vdd sg13_hv_pmos w=4u l=4u ng=1
XMC3 icmp pref vdd vdd sg13_hv_pmos w=4u l=4u ng=1
XMC4 icmp pref vdd vdd sg13_hv_pmos w=4u l=4u ng=1
XMC5 icmp pref vdd vdd sg13_hv_pmos w=4u l=4u ng=1
XMC6 icmp pref vdd vdd sg13_hv_pmos w=4u l=4u ng=1
XMC7 icmp pref vdd vdd sg13_hv_pmos w=4u l=4u ng=1
XMC8 icmp pref vdd vdd sg13_hv_pmos w=4u l=4u ng=1

* A1 CLASS-AB STACKS, 500 nA
* a tenth of the output pair under twice the class-AB device, for 5 uA in bril_outpair
XMA1N_1 vabn1 pref vdd vdd sg13_hv_pmos w=4u l=4u ng=1
XMA1N_2 vabn1 pref vdd vdd sg13_hv_pmos w=4u l=4u ng=1
XMA1N_3 vabn1 pref vdd vdd sg13_hv_pmos w=4u l=4u ng=1
XMA1N_4 vabn1 pref vdd vdd sg13_hv_pmos w=4u l=4u ng=1
XRAB1N vabn1 vabn1 sn1 vss sg13_hv_nmos w=5u l=2u ng=1
XROUT1N sn1 sn1 vss vss sg13_hv_nmos w=2u l=1u ng=1
XMA1P_1 vabp1 ibias vss vss sg13_hv_nmos w=2u l=4u ng=1
XMA1P_2 vabp1 ibias vss vss sg13_hv_nmos w=2u l=4u ng=1
XMA1P_3 vabp1 ibias vss vss sg13_hv_nmos w=2u l=4u ng=1
XMA1P_4 vabp1 ibias vss vss sg13_hv_nmos w=2u l=4u ng=1
XRAB1P vabp1 vabp1 sp1 vdd sg13_hv_pmos w=10u l=2u ng=1
XROUT1P sp1 sp1 vdd vdd sg13_hv_pmos w=4u l=1u ng=1

* X PAIR REFERENCE, 28 nA
* Translinear with the X pair through A2's class-AB devices, whose current it
* divides. The stacks are sized for 12 nA in MN1 and MP1 at ff_hot, so that the
* mirror pole stays near 2 kHz with 0.8 uA into ibias.
XMA2N_1 vabn2 pref m2n1 vdd sg13_hv_pmos w=5.37u l=4u ng=1
XMA2N_2 m2n1 pref m2n2 vdd sg13_hv_pmos w=5.37u l=4u ng=1
XMA2N_3 m2n2 pref m2n3 vdd sg13_hv_pmos w=5.37u l=4u ng=1
XMA2N_4 m2n3 pref m2n4 vdd sg13_hv_pmos w=5.37u l=4u ng=1
XMA2N_5 m2n4 pref m2n5 vdd sg13_hv_pmos w=5.37u l=4u ng=1
XMA2N_6 m2n5 pref vdd vdd sg13_hv_pmos w=5.37u l=4u ng=1
XRAB2N vabn2 vabn2 sn2 vss sg13_hv_nmos w=5.7u l=6u ng=1  $ 3x W and L with A2's XMABN, for the sigma of I_X
XRX2N sn2 sn2 vss vss sg13_hv_nmos w=40u l=10u ng=4
XMA2P_1 vabp2 ibias m2p1 vss sg13_hv_nmos w=2.69u l=4u ng=1
XMA2P_2 m2p1 ibias m2p2 vss sg13_hv_nmos w=2.69u l=4u ng=1
XMA2P_3 m2p2 ibias m2p3 vss sg13_hv_nmos w=2.69u l=4u ng=1
XMA2P_4 m2p3 ibias m2p4 vss sg13_hv_nmos w=2.69u l=4u ng=1
XMA2P_5 m2p4 ibias m2p5 vss sg13_hv_nmos w=2.69u l=4u ng=1
XMA2P_6 m2p5 ibias vss vss sg13_hv_nmos w=2.69u l=4u ng=1
XRAB2P vabp2 vabp2 sp2 vdd sg13_hv_pmos w=11.4u l=6u ng=1  $ 3x W and L with A2's XMABP
XRX2P sp2 sp2 vdd vdd sg13_hv_pmos w=68u l=10u ng=8
.ends bril_bias
