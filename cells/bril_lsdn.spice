.subckt bril_lsdn in out vddd vss

* THICK-OXIDE INVERTER ON VDDD
* Only hv gates take the vdd-level input. The pmos still turns on at
* 1.08 V, so it is wide.
XMP1 nb in vddd vddd sg13_hv_pmos w=4u l=0.4u
XMN1 nb in vss vss sg13_hv_nmos w=1u l=0.45u

* OUTPUT
XMP2 out nb vddd vddd sg13_lv_pmos w=1u l=0.13u  $ lv, vddd only
XMN2 out nb vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends bril_lsdn
