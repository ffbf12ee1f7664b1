replica tau per code
.param code=14
.param b4={floor(code/16)}
.param b3={floor(code/8)-2*floor(code/16)}
.param b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b0={code-2*floor(code/2)}

* SUPPLY AND CODE
Vdd vdd 0 {vdd}
Vc4 c4 0 {vdd*b4}
Vc3 c3 0 {vdd*b3}
Vc2 c2 0 {vdd*b2}
Vc1 c1 0 {vdd*b1}
Vc0 c0 0 {vdd*b0}
Vcb4 cb4 0 {vdd*(1-b4)}
Vcb3 cb3 0 {vdd*(1-b3)}
Vcb2 cb2 0 {vdd*(1-b2)}
Vcb1 cb1 0 {vdd*(1-b1)}
Vcb0 cb0 0 {vdd*(1-b0)}

* WINDOW
* One long charge from 5 us, after a discharge, with the divider on.
Vstart start 0 pwl(0 0 5u 0 5.002u {vdd})
Vstopb stopb 0 {vdd}
Vdis dis 0 pwl(0 {vdd} 4u {vdd} 4.002u 0)
Ven en 0 {vdd}
Venb enb 0 0

* REPLICA
Xseg vdd seg c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 vdd 0 bril_rseg
Xrep seg cr vth start stopb dis en enb vdd 0 bril_replica

.control
save v(cr) v(vth) v(start) v(vdd)
tran 10n 25u
let v63 = 0.6321206*v(vdd)[0]
let vs = v(vdd)[0]/2
meas tran t0 when v(start)=vs rise=1
meas tran t63_14 when v(cr)=v63 rise=1
meas tran vth_v find v(vth) at=4.5u
let tau14 = (t63_14 - t0)*1e6
let ratio = vth_v/v(vdd)[0]
echo "tau_code14_us = $&tau14"
echo "vth_ratio = $&ratio"

alterparam code=0
reset
tran 10n 15u
let v63 = 0.6321206*v(vdd)[0]
let vs = v(vdd)[0]/2
meas tran t0_0 when v(start)=vs rise=1
meas tran t63_0 when v(cr)=v63 rise=1
let tau0 = (t63_0 - t0_0)*1e6
echo "tau_code0_us = $&tau0"

alterparam code=31
reset
tran 10n 15u
let v63 = 0.6321206*v(vdd)[0]
let vs = v(vdd)[0]/2
meas tran t0_31 when v(start)=vs rise=1
meas tran t63_31 when v(cr)=v63 rise=1
let tau31 = (t63_31 - t0_31)*1e6
echo "tau_code31_us = $&tau31"
.endc
.end
