* ======================================================================================================================
* supply.inc: supply ramp, bias current and the input source resistors
* ======================================================================================================================
* Included by every chopped deck, with clock_drivers.inc and one of timed_clocks.inc or logic_clocks.inc.
* The supply ramps from 0 in 1 us. Each input is fed through 1 kohm (an electrode-like source, DR14); the includer
* sets the source voltages srcp/srcn.
* The ramp is written as 20 segments, and the settled supply holds breakpoints every 0.25 us up to 10 us: the same
* waveform, but a breakpoint restarts the integration at first order with a step of a tenth of the spacing, so the
* bias tree and the stage-1 tail turn on (3 to 6 us) in short steps. Without them trap at reltol 1e-3 stopped 7 of 30
* start-ups (10 samples, 3 corners) on "timestep too small" at ibias, at 0.31 us or 3.4 to 5.6 us; with them none
* (doc/failures/startup-timestep-trap.md).
VDD  vdd  0      PWL(
+ 0 0 0.05u {0.05*vdd} 0.1u {0.1*vdd} 0.15u {0.15*vdd} 0.2u {0.2*vdd} 0.25u {0.25*vdd} 0.3u {0.3*vdd} 0.35u {0.35*vdd}
+ 0.4u {0.4*vdd} 0.45u {0.45*vdd} 0.5u {0.5*vdd} 0.55u {0.55*vdd} 0.6u {0.6*vdd} 0.65u {0.65*vdd} 0.7u {0.7*vdd} 0.75u {0.75*vdd}
+ 0.8u {0.8*vdd} 0.85u {0.85*vdd} 0.9u {0.9*vdd} 0.95u {0.95*vdd} 1u {1*vdd} 1.25u {vdd} 1.5u {vdd} 1.75u {vdd}
+ 2u {vdd} 2.25u {vdd} 2.5u {vdd} 2.75u {vdd} 3u {vdd} 3.25u {vdd} 3.5u {vdd} 3.75u {vdd}
+ 4u {vdd} 4.25u {vdd} 4.5u {vdd} 4.75u {vdd} 5u {vdd} 5.25u {vdd} 5.5u {vdd} 5.75u {vdd}
+ 6u {vdd} 6.25u {vdd} 6.5u {vdd} 6.75u {vdd} 7u {vdd} 7.25u {vdd} 7.5u {vdd} 7.75u {vdd}
+ 8u {vdd} 8.25u {vdd} 8.5u {vdd} 8.75u {vdd} 9u {vdd} 9.25u {vdd} 9.5u {vdd} 9.75u {vdd}
+ 10u {vdd})
* IBIAS: 200 nA from a reference that comes up with the supply, and 1 pF of pin capacitance
BIB  vdd  ibias  I = 200n*min(1, max(0, v(vdd)/{vdd}))
CIB  ibias 0     1p
RSP  srcp inp    1k
RSN  srcn inn    1k
