one volt input steps both ways from mid-supply, 100 us edges through 10 kOhm

* The steps run at the lowest code whose cutoff is 106 Hz or less, the highest
* cutoff that a trimmed filter may have. Lower codes put more current into X for
* the same step, but no calibrated filter runs at them. The code is found by
* bisection on the .ac cutoff, so the bench needs no calibration transient.
.param code=16
.include benches/supply.inc
.include benches/code.inc

* SOURCE AND LOAD
* Up by 1 V at 0.2 ms and back at 6.7 ms, down by 1 V at 13.2 ms and back at
* 19.7 ms. 6.5 ms is four time constants, so each edge starts within 2% of
* its level.
Vsrc source 0 dc 0 ac 1 pwl(0 0 0.2m 0 0.3m 1 6.7m 1 6.8m 0 13.2m 0 13.3m -1 19.7m -1 19.8m 0)
Rsrc source in 10k

* SLOPE MARKERS
* The output slope peaks where an edge ends. Breakpoints every 0.25 us from 4 us
* before to 10 us after each end keep the time steps there short, because a
* difference across a 10 us step read the peak 3% low.
Vmark1 mark1 0 pulse(0 1 0.296m 0.25u 0.25u 0 0.5u 28)
Vmark2 mark2 0 pulse(0 1 6.796m 0.25u 0.25u 0 0.5u 28)
Vmark3 mark3 0 pulse(0 1 13.296m 0.25u 0.25u 0 0.5u 28)
Vmark4 mark4 0 pulse(0 1 19.796m 0.25u 0.25u 0 0.5u 28)
Cload out vss 20p
Rload out vss 1meg

.include cells/bril_filter.spice
Xfilt in out vcm ibias en_h en_hb icmp c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 vdd vss bril_filter
Xvcm vcm en_h en_hb vdd vss bril_vcm
XMD icmp icmp vss vss sg13_hv_nmos w=2u l=4u  $ the comparator's bias diode

.control
save v(out) v(xfilt.x) v(source)

* CODE AND TAU FROM THE SMALL-SIGNAL RESPONSE
* Each code's measures have names of their own, since a failed meas keeps the
* value of an earlier one.
set low = 0
set high = 31
while $low < $high
  let code = floor(($low + $high) / 2)
  set code = "$&code"
  alterparam code = $code
  reset
  ac dec 50 1 10k
  let gain = db(v(out))
  meas ac passband_$code find gain at=1
  let corner_level = passband_$code - 3.0103
  set corner_level = "$&corner_level"
  meas ac fc_$code when gain=$corner_level
  if fc_$code > 106
    let next = $code + 1
    set low = "$&next"
  else
    set high = $code
  end
end
alterparam code = $high
reset
op
let x_rest = v(xfilt.x)
set x_rest = "$&x_rest"
ac dec 50 1 10k
let gain = db(v(out))
meas ac passband find gain at=1
let corner_level = passband - 3.0103
set corner_level = "$&corner_level"
meas ac fc when gain=$corner_level
let tau = 1 / (2 * pi * fc)
set tau = "$&tau"
set fc = "$&fc"
echo "step_code = $high"

* STEPS
* One ratio for each edge: up, back from up, down, back from down.
* deriv is taken on a uniform 0.25 us grid, because on the simulator's own
* steps (0.25 to 10 us) it read the peak up to 1.5% low.
tran 0.25u 21m 0 10u
linearize v(out) v(xfilt.x)
let slope = deriv(v(out))
meas tran slope_up min slope from=0.2m to=3m
meas tran slope_up_back max slope from=6.7m to=9.5m
meas tran slope_down max slope from=13.2m to=16m
meas tran slope_down_back min slope from=19.7m to=21m
let ratio = -slope_up * $tau
echo "peak_ratio = $&ratio"
let ratio = slope_up_back * $tau
echo "peak_ratio = $&ratio"
let ratio = slope_down * $tau
echo "peak_ratio = $&ratio"
let ratio = -slope_down_back * $tau
echo "peak_ratio = $&ratio"
let x_dev = abs(v(xfilt.x) - $x_rest)
meas tran x_peak max x_dev from=0 to=21m
let x_mv = x_peak * 1000
meas tran out_high max v(out) from=13.2m to=19.7m
meas tran out_low min v(out) from=0.2m to=6.7m
echo "x_excursion_mv = $&x_mv"
echo "step_out_high_v = $&out_high"
echo "step_out_low_v = $&out_low"
echo "fc_step_hz = $fc"
.endc
.end
