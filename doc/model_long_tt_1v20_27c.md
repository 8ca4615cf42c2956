# kedra model: long runs at tt_1v20_27c

Made by `model/long.py` (`make model-long CORNER=tt_1v20_27c`) from the fit at tt_1v20_27c (build/signoff/kedra.sim.model/spec/model/tt_1v20_27c/kedra_fit.svh). Full scale: 0.4 V peak differential at the output (each output vdd/2 +- 0.2 V), 4 mV peak differential at the input. THD: harmonics 2 to 10, coherent records, each sample the mean over one chopping period.

## Linearity at 54 Hz (2048 points, 27 periods)

| input, mV peak | of full scale | output, V peak | gain, dB | THD, dB |
|---|---|---|---|---|
| 0.250 | 0.0625 | 0.0250 | 39.9913 | 137.94 |
| 0.500 | 0.125 | 0.0499 | 39.9913 | 140.91 |
| 1.000 | 0.25 | 0.0999 | 39.9913 | 132.22 |
| 2.000 | 0.5 | 0.1998 | 39.9912 | 119.98 |
| 3.000 | 0.75 | 0.2997 | 39.9912 | 112.83 |
| 4.000 | 1 | 0.3996 | 39.9912 | 107.82 |
| 5.000 | 1.25 | 0.4995 | 39.9911 | 103.73 |
| 6.000 | 1.5 | 0.5994 | 39.9910 | 100.23 |

Worst THD up to full scale: 107.82 dB.

## Spectrum at full scale (8192 points, 108 periods, 2 s)

| figure | dB under the tone |
|---|---|
| THD | 107.81 |
| harmonic 2 | 161.61 |
| harmonic 3 | 107.81 |
| harmonic 4 | 178.92 |
| harmonic 5 | 166.11 |
| largest other bin | 139.13 |
| median bin | 188.99 |

## RRL settling (the settle bench's 0.2 uA between O1P and O1N)

| figure | model |
|---|---|
| rrl_settle_periods | 89 |
| k_s (per pulse) | 0.224 |
| rrl_s | 146.3 |
| rrl_gp_share | 1.159 |
