* Supply, bias current and clocks of every chopped kedra bench (included by the decks in benches/).
* Solver settings of the chopped decks: gear, reltol 1e-3 and a 0.5 us maximum step (breakpoints at every clock
* edge keep the edges resolved); against reltol 1e-4 and 0.2 us, a chop run at tt moved offset_uv by 0.005 uV and
* ripple_uv from 3.0 to 4.6 uV (pessimistic); a gain run took 182 s against 408 s (design note, "Simulation time").
* A 1 us step stopped three of ten ss_1v08_0c start-ups on "timestep too small" (docs/failures/ss-startup-timestep.md).
* f_CH = 20 kHz (T = 50 us). The supply ramps from 0 in 1 us; every clock is scaled by the supply as it ramps, so no
* switch gate runs above vdd. PH1/PH2: non-overlapping, 5 ns edges, 200 ns dead time, PH1 high in the first half.
* RRLP: 10 ns pulses (2 ns edges) centred on T/4 and 3T/4, a pair every period (M = 1), the first pair in period
* 3 (1-based), right after PRE.
* PRE: high for the first two periods (0 to 100 us).
* Each clock's current is read through a 0 V source (VM...) for the power figure.
VDD vdd 0 PWL(0 0 1u {vdd})
* IBIAS: 200 nA from a reference that comes up with the supply, and 1 pF of pin capacitance
BIB vdd ibias I = 200n*min(1, max(0, v(vdd)/{vdd}))
CIB ibias 0 1p
VPH1I ph1i 0 PULSE(0 1 100n 5n 5n 24.79u 50u)
VPH2I ph2i 0 PULSE(0 1 25.1u 5n 5n 24.79u 50u)
VRLAI rrlai 0 PULSE(0 1 112.494u 2n 2n 8n 50u)
VRLBI rrlbi 0 PULSE(0 1 137.494u 2n 2n 8n 50u)
VPREI prei 0 PWL(0 1 100u 1 100.005u 0)
BPH1 ph1s 0 V = v(ph1i)*v(vdd)
BPH2 ph2s 0 V = v(ph2i)*v(vdd)
BRRLP rrlps 0 V = (v(rrlai)+v(rrlbi))*v(vdd)
BPRE pres 0 V = v(prei)*v(vdd)
VMPH1 ph1s ph1 0
VMPH2 ph2s ph2 0
VMRRLP rrlps rrlp 0
VMPRE pres pre 0
