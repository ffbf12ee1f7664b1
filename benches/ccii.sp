CCII- block: X pair current, 32:1 ratios, P/N gain mismatch and mirror pole

* A2 and the core with the resistor arrays at code 14, Z held at vcm.
* The core has a supply of its own. At quiescent it carries I_X in MP1, MP2
* and MP3 and I_Z in MP4, so I_X = I(vdd_core) / (3 + 1/32).

.param code=14
* With the extracted core this deck converges without the shunt that the whole
* IP needs, since its forced points come from DC sweeps. The shunt's picoamps
* from the core's internal nodes would count in I(vdd_core), so it is raised here.
.option rshunt=1e15
.include benches/supply.inc
.include benches/code.inc
Vdd_core vdd_core vss {vdd}
Xbias ibias en_h en_hb ib1 ib2 vabp1 vabn1 vabp2 vabn2 vdd vdd vss bril_bias

* CCII-
Xa2 vcm x gp gn ib2 vabp2 vabn2 vdd vss bril_opamp_ccii
Xmiller2 x gp gn ib2 vdd vss bril_miller_ccii
Xccii x z gp gn vdd_core vss bril_ccii_core
Rvcm 0 vcm 20k
Vz z 0 0
Vout out 0 0
Rsrc 0 in 10k
Xri1 in ri1 c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 vdd vss bril_rseg
Xri2 ri1 ri2 c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 vdd vss bril_rseg
Xri3 ri2 ri3 c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 vdd vss bril_rseg
Xri4 ri3 x c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 vdd vss bril_rseg
Xrf1 out rf1 c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 vdd vss bril_rseg
Xrf2 rf1 rf2 c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 vdd vss bril_rseg
Xrf3 rf2 rf3 c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 vdd vss bril_rseg
Xrf4 rf3 x c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 vdd vss bril_rseg
XCPX x vss cparasitic c=0.3p
Iforce 0 x dc 0 ac 1

.control
* QUIESCENT AND 32:1 RATIOS AT 100 NA EACH WAY
* Each way is a DC sweep from quiescent, so that the forced point starts from
* the quiescent solution. A lone operating point at -100 nA failed every
* stepping method at ss_cold.
* Current into X leaves through MN1 and reaches Z through MN2, MP3 and MP4.
dc Iforce 0 100n 100n
let z_rest = i(Vz)[0]
set z_rest = "$&z_rest"
let ix = -i(Vdd_core)[0] / (3 + 1/32)
let ix_na = ix * 1e9
set ix_na = "$&ix_na"
let ratio_n = 100n / (i(Vz)[1] - $z_rest)
set ratio_n = "$&ratio_n"
dc Iforce 0 -100n -100n
let ratio_p = 100n / ($z_rest - i(Vz)[1])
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
