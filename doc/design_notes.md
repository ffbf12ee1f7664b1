# Design notes

Failures met while designing, with their cause and fix. Figures name the bench and corner that gave them; all are from the schematic.

## Mid-supply divider
- The first divider (eight 6 kOhm rppd units a half, 5 um wide, with 10 um / 4 um power switches) gave 720 nV/rtHz at 0.5 Hz on vcm (`signoff sim`, probe deck, tt), three times the flicker that a lone resistor pair of the same size gives. The cause was the flicker noise of the power switches, which carry the full 41 uA in triode. We widened them to 40 um (PMOS) and 16 um (NMOS), which brought vcm to 207 nV/rtHz at 0.5 Hz and 18 nV/rtHz white.
- The divider then uses two 20 kOhm units a half, 10 um wide. A lone pair of 40 kOhm rppd halves gave 351 nV/rtHz at 0.5 Hz at 5 um width and 184 nV/rtHz at 10 um (probe deck, tt), so the width was set by flicker.

## Measurements
- The first THD deck used ngspice's `fft` over four periods. ngspice pads the record to a power of two, so the bins no longer fell on the harmonics of 20 Hz, and a signal of known -44.68 dB read -6.8 dB. We replaced it with direct Fourier sums at 20 Hz and its harmonics.
- The direct sums then read -44.85 dB, because the record holds both end points and the DC level leaked into every harmonic. The DC level is now taken out first, and the same signal reads -44.685 dB (thd_check bench, every corner).
