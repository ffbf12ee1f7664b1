.subckt bril_pdclamp gp gn en_h en_hb vdd vss

* OUTPUT-PAIR GATES OFF WITH EN LOW
* Long enough to leak about 1 pA at 70 C, which is nothing against the
* class-AB branches (ib/2) that hold these nodes.
XMP gp en_h vdd vdd sg13_hv_pmos w=1u l=1u ng=1
XMN gn en_hb vss vss sg13_hv_nmos w=1u l=1u ng=1
.ends bril_pdclamp
