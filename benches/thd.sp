THD at 1.0 Vpp and 20 Hz after calibration
.include cells/bril_filter.spice
.include cells/bril_cal.spice
.include cells/bril.spice
.include cells/bril_ctrl_cosim.spice

* SUPPLIES AND BIAS
Vdd vdd 0 pwl(0 0 10u {vdd})
Vddd vddd 0 pwl(0 0 10u {vddd})
Ibias vdd ibias dc 1u

* LOGIC PINS
* The clock is a burst of 100 cycles: calibration is done near cycle 80 after
* the reset release at 10 us, and a running clock would cost breakpoints for the
* whole 250 ms.
Vclk clock_source 0 pulse(0 {vddd} 0 5n 5n 495n 1u 110)
Rclk clock_source clk 100
Vrst reset_source 0 pwl(0 0 10u 0 10.005u {vddd})
Rrst reset_source rst_n 100
Ven enable_source 0 pwl(0 0 10u {vddd})
Ren enable_source en 100
Ccode4 code4 0 50f
Ccode3 code3 0 50f
Ccode2 code2 0 50f
Ccode1 code1 0 50f
Ccode0 code0 0 50f
Cdone done 0 50f

* SOURCE AND LOAD
* 0.5 V peak at 20 Hz from 0.5 ms
Vsrc source 0 dc {vdd/2} sin({vdd/2} 0.5 20 0.5m)
Rsrc source in 10k
Cload out 0 20p
Rload out 0 1meg

Xdut in out ibias clk rst_n en code4 code3 code2 code1 code0 done vdd vddd 0 bril

.control
save v(out) v(done)
* Four whole periods from 50.5 ms, after the filter has settled
tran 5u 250.5m 50.5m 20u
linearize v(out)
* Direct Fourier sums over four whole periods, DC taken out first
let wave = v(out) - mean(v(out))
let harmonics = 0
let order = 1
while order < 10
  let cosine = 2 * mean(wave * cos(2 * pi * 20 * order * time))
  let sine = 2 * mean(wave * sin(2 * pi * 20 * order * time))
  if order = 1
    let fundamental = cosine^2 + sine^2
  else
    let harmonics = harmonics + cosine^2 + sine^2
  end
  let order = order + 1
end
let thd = 10 * log10(harmonics / fundamental)
echo "thd_db = $&thd"
.endc
.end
