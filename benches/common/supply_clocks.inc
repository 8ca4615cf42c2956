* Supply, bias current, input source and clocks of every chopped kedra bench (included by the decks in benches/).
* Solver settings of the chopped decks: gear, reltol 1e-3 and a 0.5 us maximum step (breakpoints at every clock
* edge keep the edges resolved); against reltol 1e-4 and 0.2 us, a chop run at tt moved offset_uv by 0.005 uV and
* ripple_uv from 3.0 to 4.6 uV (pessimistic) in the first cut (doc/design-note.md, "Simulation time").
* f_CH = 40 kHz (T = 25 us), 100 periods = 2.5 ms. The supply ramps from 0 in 1 us.
* PH1/PH2: non-overlapping, 5 ns edges, 200 ns dead time, PH1 high in the first half.
* RRLP: the 20.48 MHz clock's high phase (24.4 ns at half height: 2 ns edges, 22.4 ns flat) starting at T/4 and
* 3T/4, a pair every period (M = 1), the first pair in period 5 (1-based), right after PRE (DR13, DR20).
* PRE: high for the first four periods (0 to 100 us).
* The clocks are PWL sources repeated with r=0, not PULSE: ngspice 45 drops PULSE breakpoints (a bare deck with
* these settings stepped over 15 of 100 PH1 edges and 17 of 96 RRL pulses; doc/failures/pulse-breakpoints.md).
* Each clock reaches the amplifier through a kit standard-cell inverter (sg13g2_inv_1) supplied from vdd (DR14): the
* timed sources make the complement, scaled by the supply as it ramps, so no gate runs above vdd; the inverters'
* current is part of vdd's. The sources' own current is read through 0 V sources (VM...) for the power figure.
* The input source: each input is fed through 1 kohm (an electrode-like source, DR14); the includer sets the
* source voltages srcp/srcn.
VDD vdd 0 PWL(0 0 1u {vdd})
* IBIAS: 200 nA from a reference that comes up with the supply, and 1 pF of pin capacitance
BIB vdd ibias I = 200n*min(1, max(0, v(vdd)/{vdd}))
CIB ibias 0 1p
RSP srcp inp 1k
RSN srcn inn 1k
VPH1I ph1i 0 PWL(0 0 0.1u 0 0.105u 1 12.395u 1 12.4u 0 25u 0) r=0
VPH2I ph2i 0 PWL(0 0 12.6u 0 12.605u 1 24.895u 1 24.9u 0 25u 0) r=0
VRLPI rrlpi 0 PWL(0 0 6.25u 0 6.252u 1 6.2744u 1 6.2764u 0 18.75u 0 18.752u 1 18.7744u 1 18.7764u 0 25u 0) r=0 td=100u
VPREI prei 0 PWL(0 1 100u 1 100.005u 0)
BPH1 ph1s 0 V = (1-v(ph1i))*v(vdd)
BPH2 ph2s 0 V = (1-v(ph2i))*v(vdd)
BRRLP rrlps 0 V = (1-v(rrlpi))*v(vdd)
BPRE pres 0 V = (1-v(prei))*v(vdd)
VMPH1 ph1s ph1d 0
VMPH2 ph2s ph2d 0
VMRRLP rrlps rrlpd 0
VMPRE pres pred 0
XDPH1 ph1 ph1d vdd 0 sg13g2_inv_1
XDPH2 ph2 ph2d vdd 0 sg13g2_inv_1
XDRRLP rrlp rrlpd vdd 0 sg13g2_inv_1
XDPRE pre pred vdd 0 sg13g2_inv_1
