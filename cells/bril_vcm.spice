.subckt bril_vcm vcm en_h en_hb vdd vss

* POWER SWITCHES
XMP top en_hb vdd vdd sg13_hv_pmos w=40u l=0.4u ng=8  $ wide: switch flicker at 41 uA would dominate vcm
XMN bot en_h vss vss sg13_hv_nmos w=16u l=0.45u ng=4

* DIVIDER
* Two 20 kOhm units a half, 10 um wide against rppd flicker
XRU1 top u1 vss rppd w=10u l=769u
XRU2 u1 vcm vss rppd w=10u l=769u
XRL1 vcm l1 vss rppd w=10u l=769u
XRL2 l1 bot vss rppd w=10u l=769u

* VCM OFF WITH EN LOW
* With both power switches open, vcm and the gates of both input pairs would
* float (0.3 V at tt, 3.1 V at ff_hot in the en-low operating point). The clamp
* comes after the divider so that the divider keeps its mismatch draws.
XMZ vcm en_hb vss vss sg13_hv_nmos w=1u l=1u ng=1

* WIRE LOAD
XCP1 vcm vss cparasitic c=0.3p
.ends bril_vcm
