# The gain bench with the timing logic in the loop: "time reversal" in the Icarus shim

**What failed.** The first run of the gain bench with rtl/kedra_timing.sv in ngspice's d_cosim (signoff sim gain at
tt_1v20_27c) printed 196 lines `Error: time reversal (...) in Icarus Shim VPI!` and d_cosim's "XSPICE time is behind
vtime" messages; signoff voided the run (any ngspice error does), although its figures (power 10.71 uW) were
printed.

**Cause.** d_cosim runs Icarus forward to the end of each step that ngspice accepts. Where one of the logic's
outputs changes inside a long step (the solver takes up to 0.5 us between clock edges of the amplifier), d_cosim
shortens that step to the output's time; when ngspice then shortened the repeated step again (its truncation error),
Icarus was already past the new end of the step, by up to 240 ns (the first case: PH2's fall at 26.489 us, the
step cut back to 26.248 us). The Icarus shim then reports a time reversal. The logic's own events keep their times
(Icarus waits until ngspice catches up), so the clocks were right, but the run is void.

**Fix.** benches/common/logic_clocks.inc puts a breakpoint 2 ns before every clock edge at which an output of the
logic can change (cycles 2, 128, 128.5, 254, 258, 384, 384.5, 510 and 512 of each period, from the logic's period
start after the reset's release), through a PWL source on a resistor that drives nothing. The step that holds such
an edge is then 2 ns long and is not shortened again. The same run afterwards: no reversal, no error, gain 39.862 dB
at tt (39.878 with the timed sources in the CI run at bddb645), in 10.5 minutes. The 20.48 MHz clock itself is an
XSPICE digital oscillator: its edges are events only and put no time point on the analog solver.
