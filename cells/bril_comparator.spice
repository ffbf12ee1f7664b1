.subckt bril_comparator inp inn out en enb icmp vdd vss

* BIAS
* The 1 uA input is opened when disabled, and the mirror gate is grounded.
XMNS icmp en nbias vss sg13_hv_nmos w=2u l=0.45u  $ input switch
XMNB nbias nbias vss vss sg13_hv_nmos w=2u l=4u  $ 1 uA diode
XMNZ nbias enb vss vss sg13_hv_nmos w=1u l=0.45u
XMNZT tail enb vss vss sg13_hv_nmos w=1u l=0.45u  $ the tail floats between off devices once disabled

* INPUT STAGE
* Diode loads keep d1 and d2 low in impedance, so the only slow node is o2.
XMNT1 tail nbias vss vss sg13_hv_nmos w=2u l=4u  $ 2 uA tail
XMNT2 tail nbias vss vss sg13_hv_nmos w=2u l=4u
XMN1 d1 inp tail vss sg13_hv_nmos w=10u l=4u  $ 1.1 mV sigma each
XMN2 d2 inn tail vss sg13_hv_nmos w=10u l=4u
XMP1 d1 d1 vdd vdd sg13_hv_pmos w=4u l=8u  $ long, low gm for matching
XMP2 d2 d2 vdd vdd sg13_hv_pmos w=4u l=8u

* OUTPUT STAGE
XMP3 m d1 vdd vdd sg13_hv_pmos w=4u l=8u
XMP4 o2 d2 vdd vdd sg13_hv_pmos w=4u l=8u
XMN5 m m vss vss sg13_hv_nmos w=2u l=8u  $ long for matching
XMN6 o2 m vss vss sg13_hv_nmos w=2u l=8u

* DISABLE
XMPD1 d1 en vdd vdd sg13_hv_pmos w=0.5u l=0.4u
XMPD2 d2 en vdd vdd sg13_hv_pmos w=0.5u l=0.4u
XMPD3 o2 en vdd vdd sg13_hv_pmos w=0.5u l=0.4u
* icmp would float between XMNS and the bias mirror with en low, and the
* mirror's gate coupled it 0.17 V above vdd at ff_hot. Once disabled both ends
* sit at vdd, so the clamp carries no current with en high.
XMPDI icmp en vdd vdd sg13_hv_pmos w=1u l=1u

* OUTPUT INVERTER
XMPO out o2 vdd vdd sg13_hv_pmos w=1u l=0.4u
XMNO out o2 vss vss sg13_hv_nmos w=1u l=0.45u
.ends bril_comparator
