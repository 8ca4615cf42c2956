# kedra model: long runs at tt_1v20_27c

Made by `model/long.py` (`make model-long CORNER=tt_1v20_27c`) from the fit at tt_1v20_27c (../ci-clone/build/signoff/kedra/spec/model/tt_1v20_27c/kedra_fit.svh). Full scale: 0.4 V peak differential at the output (each output vdd/2 +- 0.2 V), 4 mV peak differential at the input. THD: harmonics 2 to 10, coherent records, each sample the mean over one chopping period.

## Linearity at 54 Hz (2048 points, 27 periods)

| input, mV peak | of full scale | output, V peak | gain, dB | THD, dB |
|---|---|---|---|---|
| 0.250 | 0.0625 | 0.0250 | 39.9915 | 138.16 |
| 0.500 | 0.125 | 0.0500 | 39.9915 | 141.13 |
| 1.000 | 0.25 | 0.0999 | 39.9915 | 132.45 |
| 2.000 | 0.5 | 0.1998 | 39.9915 | 120.21 |
| 3.000 | 0.75 | 0.2997 | 39.9914 | 113.05 |
| 4.000 | 1 | 0.3996 | 39.9914 | 108.04 |
| 5.000 | 1.25 | 0.4995 | 39.9913 | 103.96 |
| 6.000 | 1.5 | 0.5994 | 39.9913 | 100.46 |

Worst THD up to full scale: 108.04 dB.

## Spectrum at full scale (8192 points, 108 periods, 2 s)

| figure | dB under the tone |
|---|---|
| THD | 108.04 |
| harmonic 2 | 161.74 |
| harmonic 3 | 108.04 |
| harmonic 4 | 179.01 |
| harmonic 5 | 166.31 |
| largest other bin | 139.20 |
| median bin | 189.00 |

## RRL settling (the settle bench's 0.2 uA between O1P and O1N)

| figure | model |
|---|---|
| rrl_settle_periods | 88 |
| k_s (per pulse) | 0.274 |
| rrl_s | 145.9 |
| rrl_gp_share | 1.251 |
