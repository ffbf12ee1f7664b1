THD measurement against a signal of known distortion
* 0.5 V at 20 Hz with 2.5 mV of second and 1.5 mV of third harmonic: -44.68 dB
Vsine a 0 sin({vdd/2} 0.5 20 0.5m)
Bdistort b 0 v=v(a) + 0.02*(v(a)-{vdd/2})^2 + 0.0015*sin(2*pi*60*(time-0.5m))
Rload b 0 1k

.control
save v(b)
tran 5u 250.5m 50.5m 20u
linearize v(b)
let wave = v(b) - mean(v(b))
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
echo "thd_check_db = $&thd"
.endc
.end
