calibration through the co-simulated controller
.include cells/bril_ctrl_cosim.spice
.include cells/bril_cal.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}

* CLOCK, RESET AND ENABLE
Vclk clks 0 pulse(0 {vddd} 0.5u 2n 2n 498n 1u)
Rclk clks clk 100
Vrst rsts 0 pwl(0 0 5u 0 5.002u {vddd})
Rrst rsts rst_n 100
Ven ens 0 {vddd}
Ren ens en 100
XCP1 clk 0 cparasitic c=0.1p
XCP2 rst_n 0 cparasitic c=0.1p
XCP3 en 0 cparasitic c=0.1p

* BIAS
* Stand-in for bril_bias: 1 uA that runs out of compliance at vdd, as the
* mirror output does once the comparator opens its input.
Bicmp vdd icmp i = 1u * tanh(max(v(vdd, icmp), 0) / 0.1)

* DEVICE UNDER TEST
Xcal clk rst_n en code4 code3 code2 code1 code0 done en_h en_hb c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 icmp vdd vddd 0 bril_cal
XCP4 code4 0 cparasitic c=0.1p
XCP5 code3 0 cparasitic c=0.1p
XCP6 code2 0 cparasitic c=0.1p
XCP7 code1 0 cparasitic c=0.1p
XCP8 code0 0 cparasitic c=0.1p
XCP9 done 0 cparasitic c=0.1p

* TAU PROBE
* A second segment and replica on the same code lines, charged once from
* 98 us, well after done, with the code held.
Vpstart pstart 0 pwl(0 0 98u 0 98.002u {vdd})
Vpdis pdis 0 pwl(0 {vdd} 96u {vdd} 96.002u 0)
Xpseg vdd pseg c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 vdd 0 bril_rseg
Xprep pseg pcr pvth pstart vdd pdis 0 vdd vdd 0 bril_replica

.control
save v(clk) v(rst_n) v(done) v(code4) v(code3) v(code2) v(code1) v(code0) v(xcal.gclk) v(xcal.cmp_h) v(xcal.cr) v(xcal.vth) v(xcal.xrep.chg) v(pcr) v(pstart) v(vdd) v(vddd) vdd#branch vddd#branch
tran 5n 110u

let vh = v(vddd)[0]/2
let vha = v(vdd)[0]/2
let v63 = 0.6321206*v(vdd)[0]
meas tran t_release when v(rst_n)=vh rise=1
meas tran t_done when v(done)=vh rise=1
meas tran t_probe when v(pstart)=vha rise=1
meas tran t_probe63 when v(pcr)=v63 rise=1

* Rising clock edges from the release of reset to done, the first at 0.5 us
let cycles = floor((t_done - 0.5e-6)/1e-6) - floor((t_release - 0.5e-6)/1e-6)
echo "cal_cycles = $&cycles"

meas tran b4 find v(code4) at=109u
meas tran b3 find v(code3) at=109u
meas tran b2 find v(code2) at=109u
meas tran b1 find v(code1) at=109u
meas tran b0 find v(code0) at=109u
let code = 16*(b4 gt vh) + 8*(b3 gt vh) + 4*(b2 gt vh) + 2*(b1 gt vh) + (b0 gt vh)
echo "code = $&code"

let tau = (t_probe63 - t_probe)*1e6
echo "tau_us = $&tau"

* Charge window of the last bit against exactly 4 us
meas tran window_on when v(xcal.xrep.chg)=vha rise=5
meas tran window_off when v(xcal.xrep.chg)=vha fall=5
let window_error = (window_off - window_on - 4e-6)*1e9
echo "window_error_ns = $&window_error"

* Replica over threshold 50 ns before each deciding edge, bit 4 first. done
* rises four cycles after the last one.
let t_last = floor((t_done - 0.5e-6)/1e-6)*1e-6 - 3.5e-6 - 50e-9
let dcr = v(xcal.cr) - v(xcal.vth)
let t_bit4 = t_last - 36e-6
let t_bit3 = t_last - 27e-6
let t_bit2 = t_last - 18e-6
let t_bit1 = t_last - 9e-6
meas tran cr_bit4 find dcr at=t_bit4
meas tran cr_bit3 find dcr at=t_bit3
meas tran cr_bit2 find dcr at=t_bit2
meas tran cr_bit1 find dcr at=t_bit1
meas tran cr_bit0 find dcr at=t_last
let m4 = 1e3*cr_bit4
let m3 = 1e3*cr_bit3
let m2 = 1e3*cr_bit2
let m1 = 1e3*cr_bit1
let m0 = 1e3*cr_bit0
echo "margin_bit4_mv = $&m4"
echo "margin_bit3_mv = $&m3"
echo "margin_bit2_mv = $&m2"
echo "margin_bit1_mv = $&m1"
echo "margin_bit0_mv = $&m0"

* Supply current once done, before the probe charge
let t_idle = t_done + 2e-6
meas tran idd_done avg vdd#branch from=t_idle to=95u
meas tran iddd_done avg vddd#branch from=t_idle to=95u
let idd_ua = -1e6*idd_done
let iddd_ua = -1e6*iddd_done
echo "idd_after_done_ua = $&idd_ua"
echo "iddd_after_done_ua = $&iddd_ua"

* Signals that cross mid-rail from done to the end
let t_quiet = t_done
meas tran gclk_top max v(xcal.gclk) from=t_quiet to=110u
meas tran cmp_top max v(xcal.cmp_h) from=t_quiet to=110u
meas tran c4_top max v(code4) from=t_quiet to=110u
meas tran c4_bottom min v(code4) from=t_quiet to=110u
meas tran c3_top max v(code3) from=t_quiet to=110u
meas tran c3_bottom min v(code3) from=t_quiet to=110u
meas tran c2_top max v(code2) from=t_quiet to=110u
meas tran c2_bottom min v(code2) from=t_quiet to=110u
meas tran c1_top max v(code1) from=t_quiet to=110u
meas tran c1_bottom min v(code1) from=t_quiet to=110u
meas tran c0_top max v(code0) from=t_quiet to=110u
meas tran c0_bottom min v(code0) from=t_quiet to=110u
let moved = (gclk_top gt vh) + (cmp_top gt vha) + (c4_top gt vh)*(c4_bottom lt vh) + (c3_top gt vh)*(c3_bottom lt vh) + (c2_top gt vh)*(c2_bottom lt vh) + (c1_top gt vh)*(c1_bottom lt vh) + (c0_top gt vh)*(c0_bottom lt vh)
echo "signals_moving_after_done = $&moved"
.endc
.end
