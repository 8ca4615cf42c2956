# The model's gain at ss_1v08_0c read 0.08 dB over the transistors'

**What failed.** Not the row (0.2 dB), but its margin at one corner: the model bench's first fit gave gain_err_db
0.0002, 0.080 and 0.001 dB at tt, ss and ff (model/run.py through a trial configuration; transistors 39.8777,
39.7446 and 39.9226 dB, model 39.8779, 39.8246 and 39.9213 dB).

**Cause.** The first model gave amp2 a Miller integrator and one second pole, set from amp2's phase at its
unity-gain crossing in place (frozen AC). At ss amp2's phase rises above -90 degrees from 5 kHz on (-75 at 40 kHz,
-69 at 80 kHz) and |A2| times f grows from 29.1 kHz at 2 kHz to 40.4 kHz at 80 kHz: a left-half-plane zero, where
R_z (rhigh at wcs, 1700 ohm/sq) stands above 1/gm6, which ip/amp2.spice's R_z comment foresees at ss. One pole
cannot carry a zero, so the fit dropped it (second pole at 1e9 Hz), and the chopping edges, whose spectrum reaches
past the main loop's crossover, met a weaker amp2 in the model than in the transistors.

**Fix.** amp2's transfer in place is fitted as a Miller integrator with one zero (either sign) and two real poles
over 1 to 300 kHz (model/run.py, amp2_fit; the model's u2, v3, vo chain in kedra.sv), with f_u then set so that |A2|
at 2 kHz is the measured one: 73 kHz zero, 223 and 645 kHz poles at ss (within 2.7 % of the in-place transfer
from 1 to 300 kHz). gain_err_db 0.0002, 0.052 and 0.003 dB at tt, ss and ff (signoff sim ... model, trial
configuration). Tried and left: fitting up to 1 MHz (22 % misfit at ss, its third-order terms), and Levy's
linearised fit (a right-half-plane pole at tt, which a time-domain model cannot run).

**Left open.** 0.05 dB at ss is not explained yet. Candidates measured and too small to carry it: CH2's on-resistance
with amp2's input capacitance (57 ns at ss, about 0.01 dB), CMFB1's refresh capacitor joining O1 in PH2 only (about
0.006 dB by estimate). The frozen closed-loop gain at 2 kHz is 39.850, 39.788 and 39.833 dB; the chopped
transistors are 0.028 dB over it at tt, 0.090 over at ff and 0.043 under at ss, and the model follows the first two
within 0.003 dB.
