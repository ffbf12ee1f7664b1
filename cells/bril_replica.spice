.subckt bril_replica seg cr vth start stopb dis en enb vdd vss

* CHARGE WINDOW
* Both window edges are rising edges into identical shifters. start arrives
* on a true output and stop on a complement, which differ by about 1 ns
* (under 0.05% of tau).
XMPA chgb start vdd vdd sg13_hv_pmos w=1u l=0.4u
XMPB chgb stopb vdd vdd sg13_hv_pmos w=1u l=0.4u
XMNA chgb start n1 vss sg13_hv_nmos w=1u l=0.45u
XMNB n1 stopb vss vss sg13_hv_nmos w=1u l=0.45u
XMPI chg chgb vdd vdd sg13_hv_pmos w=2u l=0.4u
XMNI chg chgb vss vss sg13_hv_nmos w=1u l=0.45u

* CHARGE SWITCH
* Transmission gate at C_r, about 200 Ohm over the whole swing.
XMNC seg chg cr vss sg13_hv_nmos w=4u l=0.45u
XMPC seg chgb cr vdd sg13_hv_pmos w=8u l=0.4u

* DISCHARGE
XMND cr dis vss vss sg13_hv_nmos w=2u l=0.45u  $ 16 pF in tens of ns

* C_R
* 8 units of 2 pF, each its own instance
XC1 cr vss cap_cmim w=36.5u l=36.5u
XC2 cr vss cap_cmim w=36.5u l=36.5u
XC3 cr vss cap_cmim w=36.5u l=36.5u
XC4 cr vss cap_cmim w=36.5u l=36.5u
XC5 cr vss cap_cmim w=36.5u l=36.5u
XC6 cr vss cap_cmim w=36.5u l=36.5u
XC7 cr vss cap_cmim w=36.5u l=36.5u
XC8 cr vss cap_cmim w=36.5u l=36.5u
XCP1 cr vss cparasitic c=0.05p  $ array and comparator wiring

* THRESHOLD DIVIDER
* 19 of 31 units of 8 kOhm give 0.613 vdd, the level of a replica 2.3% longer
* than the first cut's target (measured trimmed cutoffs sat 2.2% high on average).
* The nmos switch has about 19/12 of the pmos resistance, so the two cancel in
* the ratio to first order.
XMPT top enb vdd vdd sg13_hv_pmos w=20u l=0.4u ng=4
XRT1 top t1 vss rppd w=2u l=61.6u
XRT2 t1 t2 vss rppd w=2u l=61.6u
XRT3 t2 t3 vss rppd w=2u l=61.6u
XRT4 t3 t4 vss rppd w=2u l=61.6u
XRT5 t4 t5 vss rppd w=2u l=61.6u
XRT6 t5 t6 vss rppd w=2u l=61.6u
XRT7 t6 t7 vss rppd w=2u l=61.6u
XRT8 t7 t8 vss rppd w=2u l=61.6u
XRT9 t8 t9 vss rppd w=2u l=61.6u
XRT10 t9 t10 vss rppd w=2u l=61.6u
XRT11 t10 t11 vss rppd w=2u l=61.6u
XRT12 t11 vth vss rppd w=2u l=61.6u
XRB1 vth b1 vss rppd w=2u l=61.6u
XRB2 b1 b2 vss rppd w=2u l=61.6u
XRB3 b2 b3 vss rppd w=2u l=61.6u
XRB4 b3 b4 vss rppd w=2u l=61.6u
XRB5 b4 b5 vss rppd w=2u l=61.6u
XRB6 b5 b6 vss rppd w=2u l=61.6u
XRB7 b6 b7 vss rppd w=2u l=61.6u
XRB8 b7 b8 vss rppd w=2u l=61.6u
XRB9 b8 b9 vss rppd w=2u l=61.6u
XRB10 b9 b10 vss rppd w=2u l=61.6u
XRB11 b10 b11 vss rppd w=2u l=61.6u
XRB12 b11 b12 vss rppd w=2u l=61.6u
XRB13 b12 b13 vss rppd w=2u l=61.6u
XRB14 b13 b14 vss rppd w=2u l=61.6u
XRB15 b14 b15 vss rppd w=2u l=61.6u
XRB16 b15 b16 vss rppd w=2u l=61.6u
XRB17 b16 b17 vss rppd w=2u l=61.6u
XRB18 b17 b18 vss rppd w=2u l=61.6u
XRB19 b18 bot vss rppd w=2u l=61.6u
XMNT bot en vss vss sg13_hv_nmos w=4u l=0.45u ng=2
XMNZ vth enb vss vss sg13_hv_nmos w=1u l=0.45u  $ holds the whole divider at vss once it is off, so no node floats
.ends bril_replica
