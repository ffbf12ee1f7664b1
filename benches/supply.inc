* SUPPLY, BIAS AND ENABLE
* Ground sits at mid-supply and every block's vss goes to node vss. rshunt,
* which the operating points need, then returns each node to the level of the
* signal path, so the resistor arrays leak nothing out of X.
Vss vss 0 {-vdd/2}
Vdd vdd vss {vdd}
* Records of the bias range set ibias_scale with --at
.param ibias_scale=1
Ibias vdd ibias dc {ibias_scale*1u}
Ven en_h vss {vdd}
Venb en_hb vss 0
