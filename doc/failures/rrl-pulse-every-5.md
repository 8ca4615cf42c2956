# RRL pulses every five periods: the settle figure never settles

- **What failed.** Settle bench at tt_1v20_27c (first cut with behavioural amp2 and RRL stand-ins, 50 ns pulses, a
  pair every M = 5 periods, `signoff sim` of benches/settle.sp): `rrl_settle_periods = 101`. The per-period mean of
  RRP-RRN kept a sawtooth of about +-0.9 mV on a -5.5 mV final value, repeating every five periods.
- **Cause.** Between pulse pairs GN and GP hold only on their capacitance, and the differential part of the gate
  tunnelling current of the input pair (pA, larger on the side whose VGD is larger) walks them by 1.6 uV (GN) and
  6 uV (GP) a period. A1 x A_RRL turns that into 0.6 mV a period of RRP-RRN, then the next pair resets it. A
  5 % band around the final value cannot hold with +-16 % inside every cycle.
- **Fix.** A pulse pair every period (M = 1), each pulse 10 ns, and the rhigh cut to 790 kohm (w 0.5 um,
  l 267 um), the length that minimises C_sw = t_p/R + C_R,end for 10 ns: C_sw = 25 fF, R_eff = 1/(2 f_CH C_sw)
  = 1.0 Gohm. Every period then looks alike, and the drift within one period averages out of its mean. The RRL's
  noise grows from about 4.2 to 6.2 nV/rtHz (R_eff 2.2 to 1.0 Gohm); the noise bench carries it.
