.subckt bril_lsup in out outb vdd vddd vss

* INPUT INVERTER
XMPI inb in vddd vddd sg13_lv_pmos w=1u l=0.13u  $ lv, vddd only
XMNI inb in vss vss sg13_lv_nmos w=0.5u l=0.13u

* LATCH
* The pull-downs see only vddd on their gates, so the cross-coupled loads are
* long and narrow to lose the fight at 1.08 V and 0 C.
XMN1 xb in vss vss sg13_hv_nmos w=2u l=0.45u
XMN2 x inb vss vss sg13_hv_nmos w=2u l=0.45u
XMP1 xb x vdd vdd sg13_hv_pmos w=0.5u l=2u  $ weak load
XMP2 x xb vdd vdd sg13_hv_pmos w=0.5u l=2u

* OUTPUTS
XMPO out xb vdd vdd sg13_hv_pmos w=2u l=0.4u  $ equal buffers on x and xb
XMNO out xb vss vss sg13_hv_nmos w=1u l=0.45u
XMPB outb x vdd vdd sg13_hv_pmos w=2u l=0.4u
XMNB outb x vss vss sg13_hv_nmos w=1u l=0.45u
.ends bril_lsup
