.subckt bril_ctrl_dig clk rst_n en cmp code4 code3 code2 code1 code0 done chg_start chg_stop dis cal_en gclk vddd vss

* INPUT BRIDGES
* The bridges are referred to ground, so vss must be ground in every deck.
Ain [clk rst_n en cmp] [dclk drst_n den dcmp] bril_ctrl_in
.model bril_ctrl_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=0.1n fall_delay=0.1n

* CONTROLLER
Actrl [dclk drst_n den dcmp] [dcode4 dcode3 dcode2 dcode1 dcode0 ddone dstart dstop ddis dcal_en dgclk] bril_ctrl_sim
.model bril_ctrl_sim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/bril_ctrl.vvp"] delay=0.3n

* OUTPUT BRIDGES
Aout [dcode4 dcode3 dcode2 dcode1 dcode0 ddone dstart dstop ddis dcal_en dgclk] [code4 code3 code2 code1 code0 done chg_start chg_stop dis cal_en gclk] bril_ctrl_out
.model bril_ctrl_out dac_bridge out_low=0 out_high={vddd} t_rise=0.5n t_fall=0.5n
.ends bril_ctrl_dig
