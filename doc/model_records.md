# Model records

Made by `make model-records` (scripts/model_records.py) on 2026-12-24 from the model parameters of the run build/datasheet/model_tt/spec/model/tt, which the model bench wrote at tt with the extracted CCII- core.
In that run the model calibrated to code 14 and the transistors to code 14, and the cutoffs differed by 0.011%.

## THD

The model's only nonlinearity is the static one fitted to the DC transfer (k2 and k3), so these records
show what that part gives. The thd bench of the transistors reads about -65 dB at 1.0 Vpp and 20 Hz
(tt, extracted core), well above the model, because the transistors' distortion at 20 Hz is not static.
We keep the model's figures as they are and don't use them as a THD prediction.

| Amplitude (Vpp) | THD at 20 Hz (dB) |
|---|---|
| 0.25 | -92.4 |
| 0.5 | -86.4 |
| 1 | -80.4 |
| 1.5 | -76.9 |
| 2 | -74.4 |

| Frequency (Hz) | THD at 1 Vpp (dB) |
|---|---|
| 5 | -80.2 |
| 10 | -80.3 |
| 20 | -80.4 |
| 50 | -81.2 |
| 100 | -83.3 |
| 200 | -87.2 |

## Noise

A 1 s record of the model's output at a 20 us step (seed 11), with the input
held at mid-supply, against the .noise spectrum of the same run. Densities are band means, in nV/rtHz.

| Band (Hz) | Model | .noise | Model over .noise (dB) |
|---|---|---|---|
| 1 to 2.15 | 1081.0 | 1284.3 | -1.50 |
| 2.15 to 4.64 | 926.9 | 935.7 | -0.08 |
| 4.64 to 10 | 862.7 | 740.7 | +1.32 |
| 10 to 21.5 | 629.0 | 636.3 | -0.10 |
| 21.5 to 46.4 | 428.1 | 566.8 | -2.44 |
| 46.4 to 100 | 469.0 | 471.0 | -0.04 |
| 100 to 215 | 303.4 | 320.3 | -0.47 |
| 215 to 464 | 166.9 | 178.6 | -0.59 |
| 464 to 1e+03 | 94.5 | 94.7 | -0.01 |
| 1e+03 to 2.15e+03 | 57.1 | 56.3 | +0.13 |
| 2.15e+03 to 4.64e+03 | 42.7 | 41.9 | +0.15 |
| 4.64e+03 to 1e+04 | 37.8 | 37.5 | +0.08 |

Over 1 Hz to 10 kHz the record holds 8.19 uVrms and .noise 8.47 uVrms (-3.3%).
