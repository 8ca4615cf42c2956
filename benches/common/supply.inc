* ======================================================================================================================
* supply.inc: supply ramp, bias current and the input source resistors
* ======================================================================================================================
* Included by every chopped deck, with clock_drivers.inc and one of timed_clocks.inc or logic_clocks.inc.
* The supply ramps from 0 in 1 us. Each input is fed through 1 kohm (an electrode-like source, DR14); the includer
* sets the source voltages srcp/srcn.
VDD  vdd  0      PWL(0 0 1u {vdd})
* IBIAS: 200 nA from a reference that comes up with the supply, and 1 pF of pin capacitance
BIB  vdd  ibias  I = 200n*min(1, max(0, v(vdd)/{vdd}))
CIB  ibias 0     1p
RSP  srcp inp    1k
RSN  srcn inn    1k
