Power-down of the whole IP after calibration, and its return with the code held
.include cells/bril_filter.spice
.include cells/bril_cal.spice
.include cells/bril.spice
.include cells/bril_ctrl_cosim.spice

* SUPPLIES AND BIAS
* Ground stays at vss, because the controller's bridges are referred to ground.
* The supplies ramp from zero, so the operating point needs no mid-supply ground.
* The bias source has a supply of its own, so that Vdd and Vddd carry only the
* IP's current. With en low the 1 uA still flows into the pin.
Vdd vdd 0 pwl(0 0 10u {vdd})
Vddd vddd 0 pwl(0 0 10u {vddd})
Vbias bias_supply 0 pwl(0 0 10u {vdd})
Ibias bias_supply ibias dc 1u

* LOGIC PINS
* The clock is a burst of 96 cycles, so it stops 5 cycles after done and
* costs no breakpoints through the power-down and the return.
* Calibration leaves out about 0.1 V low, and it settles with tau = 1.6 ms.
* en falls at 8 ms, about 5 tau after done, when out is within about 1 mV of
* its final level, and returns at 8.5 ms.
Vclk clock_source 0 pulse(0 {vddd} 0 5n 5n 495n 1u 96)
Rclk clock_source clk 100
Vrst reset_source 0 pwl(0 0 10u 0 10.005u {vddd})
Rrst reset_source rst_n 100
Ven enable_source 0 pwl(0 0 10u {vddd} 8m {vddd} 8.000005m 0 8.5m 0 8.500005m {vddd})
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
* The record ends 8.5 ms after en rises, half a millisecond past the return
* bound of 5 tau (8.0 ms), so a filter that has not returned reads 8.5 ms.
* Steps of up to 25 us read the return within 0.01 ms of steps of up to 10 us
* (1.130 against 1.138 ms at tt), with fewer steps to take.
save v(out) v(done) v(en) v(vddd) v(code4) v(code3) v(code2) v(code1) v(code0) i(vdd) i(vddd)
tran 1u 17m 0 25u
let idd = -(i(vdd) + i(vddd))

* SUPPLY CURRENT
* The nodes settle within about 300 us of en falling (ff_hot).
meas tran idd_on avg idd from=7.8m to=8m
meas tran idd_pd avg idd from=8.3m to=8.5m
let idd_on_ua = idd_on * 1e6
let idd_pd_ua = idd_pd * 1e6
echo "idd_on_ua = $&idd_on_ua"
echo "idd_pd_ua = $&idd_pd_ua"

* CODE AND DONE
meas tran vddd_end find v(vddd) at=17m
meas tran bit4_before find v(code4) at=7.99m
meas tran bit3_before find v(code3) at=7.99m
meas tran bit2_before find v(code2) at=7.99m
meas tran bit1_before find v(code1) at=7.99m
meas tran bit0_before find v(code0) at=7.99m
meas tran bit4_during find v(code4) at=8.49m
meas tran bit3_during find v(code3) at=8.49m
meas tran bit2_during find v(code2) at=8.49m
meas tran bit1_during find v(code1) at=8.49m
meas tran bit0_during find v(code0) at=8.49m
meas tran bit4_after find v(code4) at=17m
meas tran bit3_after find v(code3) at=17m
meas tran bit2_after find v(code2) at=17m
meas tran bit1_after find v(code1) at=17m
meas tran bit0_after find v(code0) at=17m
let half = vddd_end / 2
let code_before = 16 * (bit4_before gt half) + 8 * (bit3_before gt half) + 4 * (bit2_before gt half) + 2 * (bit1_before gt half) + (bit0_before gt half)
let code_during = 16 * (bit4_during gt half) + 8 * (bit3_during gt half) + 4 * (bit2_during gt half) + 2 * (bit1_during gt half) + (bit0_during gt half)
let code_after = 16 * (bit4_after gt half) + 8 * (bit3_after gt half) + 4 * (bit2_after gt half) + 2 * (bit1_after gt half) + (bit0_after gt half)
let code_change = abs(code_during - code_before) + abs(code_after - code_before)
echo "code_before = $&code_before"
echo "code_change = $&code_change"
meas tran done_low min v(done) from=1m to=17m
let done_held = done_low gt half
echo "done_held = $&done_held"

* RETURN
* The last time after en rises that out lies more than 10 mV from its level
* before en fell.
meas tran out_before find v(out) at=8m
let out_error = abs(v(out) - out_before)
let index = length(time) - 1
while index gt 0
  if time[index] lt 8.5e-3
    break
  end
  if out_error[index] gt 0.01
    break
  end
  let index = index - 1
end
let return_ms = 1000 * (time[index] - 8.5e-3)
if return_ms lt 0
  let return_ms = 0
end
echo "return_ms = $&return_ms"

set wr_vecnames
set wr_singlescale
wrdata powerdown.txt idd v(out) v(done) v(en)
.endc
.end
