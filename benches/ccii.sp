CCII- block: X pair current, 32:1 ratios, P/N gain mismatch and mirror pole

* A2 and the core with the resistor arrays at code 14, Z held at vcm.
* The core has a supply of its own. At quiescent it carries I_X in MP1, MP2
* and MP3 and I_Z in MP4, so I_X = I(vdd_core) / (3 + 1/32).

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vdd_core vdd_core 0 {vdd}
Ibias vdd ibias dc 1u
Xbias ibias vdd 0 ib1 ib2 vabp1 vabn1 vabp2 vabn2 vdd vdd 0 bril_bias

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

* CCII-
Xa2 vcm x x gp gn ib2 vabp2 vabn2 vdd 0 bril_opamp
Xccii x z gp gn vdd_core 0 bril_ccii_core
Vmid mid 0 {vdd/2}
Rvcm mid vcm 20k
Vz z 0 {vdd/2}
Vout out 0 {vdd/2}
Rsrc mid in 10k
Xri1 in ri1 c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 vdd 0 bril_rseg
Xri2 ri1 ri2 c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 vdd 0 bril_rseg
Xri3 ri2 ri3 c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 vdd 0 bril_rseg
Xri4 ri3 x c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 vdd 0 bril_rseg
Xrf1 out rf1 c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 vdd 0 bril_rseg
Xrf2 rf1 rf2 c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 vdd 0 bril_rseg
Xrf3 rf2 rf3 c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 vdd 0 bril_rseg
Xrf4 rf3 x c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 vdd 0 bril_rseg
XCPX x 0 cparasitic c=0.3p
Iforce 0 x dc 0 ac 1

.control
* QUIESCENT
op
let z_rest = i(Vz)
set z_rest = "$&z_rest"
let ix = -i(Vdd_core) / (3 + 1/32)
let ix_na = ix * 1e9
set ix_na = "$&ix_na"

* 32:1 RATIOS AT 100 NA EACH WAY
* Current into X leaves through MN1 and reaches Z through MN2, MP3 and MP4.
alter Iforce dc = 100n
op
let ratio_n = 100n / (i(Vz) - $z_rest)
set ratio_n = "$&ratio_n"
alter Iforce dc = -100n
op
let ratio_p = 100n / ($z_rest - i(Vz))
set ratio_p = "$&ratio_p"
let e_pct = 100 * ($ratio_p / $ratio_n - 1)
let iz_na = $ix_na / $ratio_n
echo "ix_na = $ix_na"
echo "iz_na = $&iz_na"
echo "ratio_n = $ratio_n"
echo "ratio_p = $ratio_p"
echo "e_pct = $&e_pct"

* MIRROR POLE
alter Iforce dc = 0
ac dec 20 1 1meg
let transfer = db(i(Vz))
meas ac transfer_low find transfer at=1
let corner_level = transfer_low - 3.0103
set corner_level = "$&corner_level"
meas ac fmirror_hz when transfer=$corner_level
.endc
.end
