.subckt bril_outpair gp gn out vdd vss
XMP out gp vdd vdd sg13_hv_pmos w=40u l=1u ng=4  $ 5 uA quiescent
XMN out gn vss vss sg13_hv_nmos w=20u l=1u ng=2
.ends bril_outpair
