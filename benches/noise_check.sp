noise known answer: lone rppd, rhigh and trim switches against 4kTR
* Each element hangs from a node fed by an ideal AC current; the output noise
* over the input-referred noise is then the element's own impedance.

Btemp kelvin 0 v=temper+273.15
Vdd vdd 0 {vdd}
Vmid mid 0 {vdd/2}

* ELEMENTS
Ip 0 np dc 0 ac 1
XRP np 0 0 rppd w=1u l=15.4u
Ih 0 nh dc 0 ac 0
XRH nh 0 0 rhigh w=0.5u l=50u
Ig 0 ng dc 0 ac 0
XN ng vdd mid 0 sg13_hv_nmos w=5u l=0.45u
XP ng 0 mid vdd sg13_hv_pmos w=10u l=0.4u

.control
op
let kelvin = v(kelvin)
set kelvin = "$&kelvin"

* RPPD
noise v(np) Ip lin 2 10k 11k
let ratio = noise1.onoise_spectrum[0]^2 / (4 * 1.380649e-23 * $kelvin * noise1.onoise_spectrum[0] / noise1.inoise_spectrum[0])
echo "rppd_noise_ratio = $&ratio"

* RHIGH
alter Ip ac=0
alter Ih ac=1
noise v(nh) Ih lin 2 10k 11k
let ratio2 = noise3.onoise_spectrum[0]^2 / (4 * 1.380649e-23 * $kelvin * noise3.onoise_spectrum[0] / noise3.inoise_spectrum[0])
echo "rhigh_noise_ratio = $&ratio2"

* TRIM SWITCH, FULLY ON
alter Ih ac=0
alter Ig ac=1
noise v(ng) Ig lin 2 10k 11k
let ron = noise5.onoise_spectrum[0] / noise5.inoise_spectrum[0]
let ratio3 = noise5.onoise_spectrum[0]^2 / (4 * 1.380649e-23 * $kelvin * ron)
echo "switch_ron_ohm = $&ron"
echo "switch_noise_ratio = $&ratio3"
.endc
.end
