THD at 1.0 Vpp and 20 Hz, code 0

* Code 0 gives the largest X current for a given input, so the class-AB paths
* swing furthest. The cutoff does not enter at 20 Hz, and calibration is left
* to the trim bench, so the code is held.
.param code=0
.include benches/supply.inc
.include benches/code.inc

* SOURCE AND LOAD
* 0.5 V peak at 20 Hz from 1 ms, from the operating point at mid-supply
Vsrc source vss dc {vdd/2} sin({vdd/2} 0.5 20 1m)
Rsrc source in 10k
Cload out vss 20p
Rload out vss 1meg

.include cells/bril_filter.spice
Xfilt in out vcm ibias en_h en_hb icmp c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 vdd vss bril_filter
Xvcm vcm en_h en_hb vdd vss bril_vcm
XMD icmp icmp vss vss sg13_hv_nmos w=2u l=4u  $ the comparator's bias diode

* KNOWN ANSWER
* The same sums run on a signal with 2.5 mV of second and 1.5 mV of third
* harmonic on 0.5 V, whose THD is -44.686 dB.
Bknown known vss v=v(source,vss) + 0.02*(v(source,vss)-{vdd/2})^2 + 0.0015*sin(2*pi*60*(time-1m))*u(time-1m)
Rknown known vss 1k

.control
save v(out) v(known)

* One whole period from 26 ms, when the start has decayed by more than 15 tau
tran 20u 76m 26m 20u
linearize v(out) v(known)

* Direct Fourier sums over the period, DC taken out first
let index = 0
foreach signal out known
  let wave = v($signal) - mean(v($signal))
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
    if order = 2
      let second = cosine^2 + sine^2
    end
    if order = 3
      let third = cosine^2 + sine^2
    end
    let order = order + 1
  end
  let thd = 10 * log10(harmonics / fundamental)
  let hd2 = 10 * log10(second / fundamental)
  let hd3 = 10 * log10(third / fundamental)
  if index = 0
    echo "thd_db = $&thd"
    echo "hd2_db = $&hd2"
    echo "hd3_db = $&hd3"
  else
    echo "thd_check_db = $&thd"
  end
  let index = index + 1
end
.endc
.end
