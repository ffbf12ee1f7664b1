Power-down of the whole IP after calibration, and its return with the code held
.include cells/bril_filter.spice
.include cells/bril_cal.spice
.include cells/bril.spice
.include cells/bril_ctrl_cosim.spice

* SUPPLIES AND BIAS
* The bias source has a supply of its own, so that Vdd and Vddd carry only
* the IP's current. With en low the 1 uA still flows into the pin.
Vdd vdd 0 pwl(0 0 10u {vdd})
Vddd vddd 0 pwl(0 0 10u {vddd})
Vbias bias_supply 0 pwl(0 0 10u {vdd})
Ibias bias_supply ibias dc 1u

* LOGIC PINS
* The clock is a burst of 96 cycles, so it stops 5 cycles after done and
* costs no breakpoints through the power-down and the return.
* en falls at 5 ms, once the output has settled from power-up (about 100 mV
* at tau = 1.6 ms), and returns at 5.5 ms.
Vclk clock_source 0 pulse(0 {vddd} 0 5n 5n 495n 1u 96)
Rclk clock_source clk 100
Vrst reset_source 0 pwl(0 0 10u 0 10.005u {vddd})
Rrst reset_source rst_n 100
Ven enable_source 0 pwl(0 0 10u {vddd} 5m {vddd} 5.000005m 0 5.5m 0 5.500005m {vddd})
Ren enable_source en 100
Ccode4 code4 0 50f
Ccode3 code3 0 50f
Ccode2 code2 0 50f
Ccode1 code1 0 50f
Ccode0 code0 0 50f
Cdone done 0 50f

* SOURCE AND LOAD
Vsrc source 0 pwl(0 0 10u {vdd/2})
Rsrc source in 10k
Cload out 0 20p
Rload out 0 1meg

Xdut in out ibias clk rst_n en code4 code3 code2 code1 code0 done vdd vddd 0 bril

.control
save v(out) v(done) v(en) v(vdd) v(vddd) v(code4) v(code3) v(code2) v(code1) v(code0) i(vdd) i(vddd) v(xdut.xfilt.x) v(xdut.vcm)
tran 1u 7m 0 10u
let idd = -(i(vdd) + i(vddd))
set wr_vecnames
set wr_singlescale
wrdata powerdown.txt idd v(out) v(done) v(en) v(xdut.xfilt.x) v(xdut.vcm)

* SUPPLY CURRENT WITH EN LOW
meas tran idd_pd avg idd from=5.3m to=5.5m
let idd_pd_ua = idd_pd * 1e6
echo "idd_pd_ua = $&idd_pd_ua"

* CODE AND DONE
meas tran vddd_end find v(vddd) at=7m
meas tran bit4_before find v(code4) at=4.99m
meas tran bit3_before find v(code3) at=4.99m
meas tran bit2_before find v(code2) at=4.99m
meas tran bit1_before find v(code1) at=4.99m
meas tran bit0_before find v(code0) at=4.99m
meas tran bit4_after find v(code4) at=7m
meas tran bit3_after find v(code3) at=7m
meas tran bit2_after find v(code2) at=7m
meas tran bit1_after find v(code1) at=7m
meas tran bit0_after find v(code0) at=7m
let half = vddd_end / 2
let code_before = 16 * (bit4_before gt half) + 8 * (bit3_before gt half) + 4 * (bit2_before gt half) + 2 * (bit1_before gt half) + (bit0_before gt half)
let code_after = 16 * (bit4_after gt half) + 8 * (bit3_after gt half) + 4 * (bit2_after gt half) + 2 * (bit1_after gt half) + (bit0_after gt half)
let code_change = abs(code_after - code_before)
echo "code_before = $&code_before"
echo "code_after = $&code_after"
echo "code_change = $&code_change"
meas tran done_low min v(done) from=100u to=7m
let done_held = done_low gt half
echo "done_held = $&done_held"

* RETURN
* The last time after en rises that out lies more than 10 mV from its level
* before en fell.
meas tran out_before find v(out) at=5m
meas tran vdd_end find v(vdd) at=7m
meas tran out_end find v(out) at=7m
let out_end_mv = 1000 * abs(out_end - vdd_end / 2)
echo "out_end_mv = $&out_end_mv"
let out_error = abs(v(out) - out_before)
let index = length(time) - 1
while index gt 0
  if time[index] lt 5.5e-3
    break
  end
  if out_error[index] gt 0.01
    break
  end
  let index = index - 1
end
let return_ms = 1000 * (time[index] - 5.5e-3)
if return_ms lt 0
  let return_ms = 0
end
echo "return_ms = $&return_ms"
.endc
.end
