# The switched resistor's charge per pulse, read from a current integral, moved with the solver

**What failed.** The model bench's block run csw (the RRL's switched rhigh with its four switches, copied from
ip/kedra_core.spice, four 24.4 ns RRLP pulses) first read C_sw, the charge a pulse moves per volt, as the integral
of the current through a 0 V source into an ideal gate-side source, with reltol 1e-5 and abstol 1e-16. A hand check
of the planted fault at tt_1v20_27c stalled in that run for four minutes (a second-long run otherwise) on a deck
that differed from the clean one only by 1 uV in VBP; the same deck with other solver settings read 25.2 to 26.8 fF
at tt (reltol 1e-4 to 1e-6, gear or trapezoidal, 0.2 to 10 ns steps).

**Cause.** The current through the pulse is a few nA for 24 ns beside the switches' charge-injection spikes, which
cancel only in the difference of the two polarities; the integral of that current follows the time points that the
solver puts on the spikes, and with abstol 1e-16 the step control can stall.

**Fix.** The gate side is a 20 pF capacitor (GN's scale), held at its start by 1 Tohm, and C_sw is its step across
the fourth pulse over the pre-pulse difference, both polarities (model/run.py, csw_deck): 25.96 fF at tt, the same
to four digits at reltol 1e-5 and 1e-6; with a 1 pF gate side the method moved by 0.1 % from reltol 1e-3 to 1e-6 and
from 2 to 10 ns steps, but read 3 % low (its own step during the pulse); 10, 20 and 50 pF agree within 0.3 %. The
first method's 26.2 fF (tt) is the one that benches/common/frozen.inc took for R_eff (478 Mohm for GN at tt); with
this one GN's R_eff is 1/(2 f_CH C_sw) = 481, 600 and 386 Mohm and GP's 485, 539 and 392 Mohm at tt, ss and ff
(signoff sim ... model, trial configuration), within 1 % of the values frozen.inc took.
