.subckt bril_cal clk rst_n en code4 code3 code2 code1 code0 done en_h en_hb c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 icmp vdd vddd vss

* CONTROLLER
* bril_ctrl_dig comes from the deck, which picks the co-simulated controller
* or a held code.
Xctrl clk rst_n en cmp code4 code3 code2 code1 code0 done chg_start chg_stop dis cal_en gclk vddd vss bril_ctrl_dig

* ENABLE AND CODE TO VDD
Xlsen en en_h en_hb vdd vddd vss bril_lsup
Xls4 code4 c4 cb4 vdd vddd vss bril_lsup
Xls3 code3 c3 cb3 vdd vddd vss bril_lsup
Xls2 code2 c2 cb2 vdd vddd vss bril_lsup
Xls1 code1 c1 cb1 vdd vddd vss bril_lsup
Xls0 code0 c0 cb0 vdd vddd vss bril_lsup

* SEQUENCE TO VDD
* start and stop go through identical shifters, so their delays cancel but for
* the 1 ns between a shifter's true and complement outputs.
Xlsstart chg_start start_h start_hb vdd vddd vss bril_lsup
Xlsstop chg_stop stop_h stop_hb vdd vddd vss bril_lsup
Xlsdis dis dis_h dis_hb vdd vddd vss bril_lsup
Xlscal cal_en cal_h cal_hb vdd vddd vss bril_lsup

* REPLICA
Xseg vdd seg c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 vdd vss bril_rseg
Xrep seg cr vth start_h stop_hb dis_h cal_h cal_hb vdd vss bril_replica

* COMPARATOR
Xcmp cr vth cmp_h cal_h cal_hb icmp vdd vss bril_comparator
Xlsdn cmp_h cmp vddd vss bril_lsdn

* WIRE LOADS
XCP1 c4 vss cparasitic c=0.2p
XCP2 c3 vss cparasitic c=0.2p
XCP3 c2 vss cparasitic c=0.2p
XCP4 c1 vss cparasitic c=0.2p
XCP5 c0 vss cparasitic c=0.2p
XCP6 cb4 vss cparasitic c=0.2p
XCP7 cb3 vss cparasitic c=0.2p
XCP8 cb2 vss cparasitic c=0.2p
XCP9 cb1 vss cparasitic c=0.2p
XCP10 cb0 vss cparasitic c=0.2p
XCP11 en_h vss cparasitic c=0.1p
XCP12 en_hb vss cparasitic c=0.1p
XCP13 start_h vss cparasitic c=0.05p
XCP14 stop_hb vss cparasitic c=0.05p
XCP15 dis_h vss cparasitic c=0.05p
XCP16 cal_h vss cparasitic c=0.05p
XCP17 cal_hb vss cparasitic c=0.05p
XCP18 vth vss cparasitic c=0.05p
XCP19 seg vss cparasitic c=0.02p
XCP20 cmp_h vss cparasitic c=0.02p
XCP21 icmp vss cparasitic c=0.1p
.ends bril_cal
