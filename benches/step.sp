one volt input steps with 100 us edges through 10 kOhm, code 14

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias dc 1u
Ven en_h 0 {vdd}
Venb en_hb 0 0

* CODE 14
Vc4 c4 0 0
Vc3 c3 0 {vdd}
Vc2 c2 0 {vdd}
Vc1 c1 0 {vdd}
Vc0 c0 0 0
Vb4 cb4 0 {vdd}
Vb3 cb3 0 0
Vb2 cb2 0 0
Vb1 cb1 0 0
Vb0 cb0 0 {vdd}

* SOURCE AND LOAD
* Up by 1 V at 0.2 ms, back down by 1 V at 10.2 ms
Vsrc source 0 dc {vdd/2} ac 1 pwl(0 {vdd/2} 0.2m {vdd/2} 0.3m {vdd/2+1} 10.2m {vdd/2+1} 10.3m {vdd/2})
Rsrc source in 10k
Cload out 0 20p
Rload out 0 1meg

.include cells/bril_filter.spice
Xfilt in out vcm ibias en_h en_hb icmp c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 vdd 0 bril_filter
Xvcm vcm en_h en_hb vdd 0 bril_vcm
XMD icmp icmp 0 0 sg13_hv_nmos w=2u l=4u

.control
save v(out) v(xfilt.x) v(source)
op
let x_rest = v(xfilt.x)
set x_rest = "$&x_rest"

* TAU FROM THE SMALL-SIGNAL RESPONSE
ac dec 50 1 10k
let gain = db(v(out))
meas ac passband find gain at=1
let corner_level = passband - 3.0103
set corner_level = "$&corner_level"
meas ac fc when gain=$corner_level
let tau = 1 / (2 * pi * fc)
set tau = "$&tau"
set fc = "$&fc"

* STEPS
tran 2u 20m 0 10u
let slope = deriv(v(out))
meas tran fall_slope min slope from=0.2m to=5m
meas tran rise_slope max slope from=10.2m to=15m
let x_dev = abs(v(xfilt.x) - $x_rest)
meas tran x_peak max x_dev from=0 to=20m
let ratio_up = -fall_slope * $tau
let ratio_down = rise_slope * $tau
let x_mv = x_peak * 1000
echo "peak_ratio = $&ratio_up"
echo "peak_ratio = $&ratio_down"
echo "x_excursion_mv = $&x_mv"
echo "fc_step_hz = $fc"
.endc
.end
