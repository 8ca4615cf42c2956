* ======================================================================================================================
* supply.inc: supply ramp, bias current and the input source resistors
* ======================================================================================================================
* Included by every chopped deck, with clock_drivers.inc and one of timed_clocks.inc or logic_clocks.inc.
* The supply ramps from 0 in 1 us. Each input is fed through 1 kohm (an electrode-like source, DR14); the includer
* sets the source voltages srcp/srcn.
* The ramp is written as 20 segments, and the settled supply holds breakpoints every 50 ns up to 10 us: the same
* waveform, but a breakpoint restarts the integration at first order with a step of a tenth of the spacing, so the
* bias tree and the stage-1 tail turn on (2 to 7 us) in steps of 5 to 50 ns. In that turn-on the internal nodes of
* bias's twelve-unit trim string (PX1 to PX11, little capacitance each) swing one after the other within about 0.1 us
* each. With no breakpoints after 1 us trap at reltol 1e-3 stopped 54 of 104 start-ups (the chopped decks of a CI
* run and 60 more mismatch seeds) on "timestep too small" at ibias; with them every 0.25 us, 2 of 344 (a CI run's
* 44 and 300 chop seeds); every 50 ns, none of the 344 (doc/failures/startup-timestep-trap.md).
VDD  vdd  0      PWL(
+ 0 0 0.05u {0.05*vdd} 0.10u {0.10*vdd} 0.15u {0.15*vdd} 0.20u {0.20*vdd} 0.25u {0.25*vdd} 0.30u {0.30*vdd}
+ 0.35u {0.35*vdd} 0.40u {0.40*vdd} 0.45u {0.45*vdd} 0.50u {0.50*vdd} 0.55u {0.55*vdd} 0.60u {0.60*vdd}
+ 0.65u {0.65*vdd} 0.70u {0.70*vdd} 0.75u {0.75*vdd} 0.80u {0.80*vdd} 0.85u {0.85*vdd} 0.90u {0.90*vdd}
+ 0.95u {0.95*vdd} 1.00u {1.00*vdd} 1.05u {vdd} 1.1u {vdd} 1.15u {vdd} 1.2u {vdd} 1.25u {vdd} 1.3u {vdd} 1.35u {vdd}
+ 1.4u {vdd} 1.45u {vdd} 1.5u {vdd} 1.55u {vdd} 1.6u {vdd} 1.65u {vdd} 1.7u {vdd} 1.75u {vdd} 1.8u {vdd} 1.85u {vdd}
+ 1.9u {vdd} 1.95u {vdd} 2u {vdd} 2.05u {vdd} 2.1u {vdd} 2.15u {vdd} 2.2u {vdd} 2.25u {vdd} 2.3u {vdd} 2.35u {vdd}
+ 2.4u {vdd} 2.45u {vdd} 2.5u {vdd} 2.55u {vdd} 2.6u {vdd} 2.65u {vdd} 2.7u {vdd} 2.75u {vdd} 2.8u {vdd} 2.85u {vdd}
+ 2.9u {vdd} 2.95u {vdd} 3u {vdd} 3.05u {vdd} 3.1u {vdd} 3.15u {vdd} 3.2u {vdd} 3.25u {vdd} 3.3u {vdd} 3.35u {vdd}
+ 3.4u {vdd} 3.45u {vdd} 3.5u {vdd} 3.55u {vdd} 3.6u {vdd} 3.65u {vdd} 3.7u {vdd} 3.75u {vdd} 3.8u {vdd} 3.85u {vdd}
+ 3.9u {vdd} 3.95u {vdd} 4u {vdd} 4.05u {vdd} 4.1u {vdd} 4.15u {vdd} 4.2u {vdd} 4.25u {vdd} 4.3u {vdd} 4.35u {vdd}
+ 4.4u {vdd} 4.45u {vdd} 4.5u {vdd} 4.55u {vdd} 4.6u {vdd} 4.65u {vdd} 4.7u {vdd} 4.75u {vdd} 4.8u {vdd} 4.85u {vdd}
+ 4.9u {vdd} 4.95u {vdd} 5u {vdd} 5.05u {vdd} 5.1u {vdd} 5.15u {vdd} 5.2u {vdd} 5.25u {vdd} 5.3u {vdd} 5.35u {vdd}
+ 5.4u {vdd} 5.45u {vdd} 5.5u {vdd} 5.55u {vdd} 5.6u {vdd} 5.65u {vdd} 5.7u {vdd} 5.75u {vdd} 5.8u {vdd} 5.85u {vdd}
+ 5.9u {vdd} 5.95u {vdd} 6u {vdd} 6.05u {vdd} 6.1u {vdd} 6.15u {vdd} 6.2u {vdd} 6.25u {vdd} 6.3u {vdd} 6.35u {vdd}
+ 6.4u {vdd} 6.45u {vdd} 6.5u {vdd} 6.55u {vdd} 6.6u {vdd} 6.65u {vdd} 6.7u {vdd} 6.75u {vdd} 6.8u {vdd} 6.85u {vdd}
+ 6.9u {vdd} 6.95u {vdd} 7u {vdd} 7.05u {vdd} 7.1u {vdd} 7.15u {vdd} 7.2u {vdd} 7.25u {vdd} 7.3u {vdd} 7.35u {vdd}
+ 7.4u {vdd} 7.45u {vdd} 7.5u {vdd} 7.55u {vdd} 7.6u {vdd} 7.65u {vdd} 7.7u {vdd} 7.75u {vdd} 7.8u {vdd} 7.85u {vdd}
+ 7.9u {vdd} 7.95u {vdd} 8u {vdd} 8.05u {vdd} 8.1u {vdd} 8.15u {vdd} 8.2u {vdd} 8.25u {vdd} 8.3u {vdd} 8.35u {vdd}
+ 8.4u {vdd} 8.45u {vdd} 8.5u {vdd} 8.55u {vdd} 8.6u {vdd} 8.65u {vdd} 8.7u {vdd} 8.75u {vdd} 8.8u {vdd} 8.85u {vdd}
+ 8.9u {vdd} 8.95u {vdd} 9u {vdd} 9.05u {vdd} 9.1u {vdd} 9.15u {vdd} 9.2u {vdd} 9.25u {vdd} 9.3u {vdd} 9.35u {vdd}
+ 9.4u {vdd} 9.45u {vdd} 9.5u {vdd} 9.55u {vdd} 9.6u {vdd} 9.65u {vdd} 9.7u {vdd} 9.75u {vdd} 9.8u {vdd} 9.85u {vdd}
+ 9.9u {vdd} 9.95u {vdd} 10u {vdd})
* IBIAS: 200 nA from a reference that comes up with the supply, and 1 pF of pin capacitance
BIB  vdd  ibias  I = 200n*min(1, max(0, v(vdd)/{vdd}))
CIB  ibias 0     1p
RSP  srcp inp    1k
RSN  srcn inn    1k
