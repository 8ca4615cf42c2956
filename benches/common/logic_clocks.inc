* ======================================================================================================================
* logic_clocks.inc: PH1, PH2, RRLP, PRE and FS from rtl/kedra_timing.sv
* ======================================================================================================================
* The timing logic runs in Icarus inside ngspice (XSPICE d_cosim, simulation "ivlng"), compiled by the deck's
* .control before the transient (`shell iverilog ...`, into kedra_timing.vvp in the run's folder) through the
* wrapper benches/common/kedra_timing_cosim.sv: one input vector {clk, rst_n, pd, fsr} and one output vector
* {ph1, ph2, rrlp, pre, fs}. The 20.48 MHz clock is an XSPICE digital oscillator (events only: a clock edge puts no
* time point on the analog solver; only the bridges' outputs do). rst_n is released at 1.5 us, with vdd in range
* (the ramp ends at 1 us), so the logic's first period starts at the second clock edge after it (1.589 us), PRE
* ends four periods later (101.6 us) and FS is high from there for 40 periods (to 1101.6 us). PD and the fast-settle
* request fsr are held low. The bridges give 0/1 V levels on ph1i, ph2i, rrlpi, prei and fsi for
* clock_drivers.inc: 5 ns edges for PH1, PH2, PRE and FS, 2 ns for RRLP (as timed_clocks.inc).
ACLK   0 clk20 clk20m
.model clk20m   d_osc cntl_array=[-1 1] freq_array=[20.48Meg 20.48Meg] init_phase=0.5
VRSTN  rstna 0 PWL(0 0 1.5u 0 1.501u 1)
ARSTN  [rstna] [rstn] rst_bridge
.model rst_bridge adc_bridge in_low=0.5 in_high=0.5
* PD and fsr: held low
VPDA   pdfsra 0 0
APDFSR [pdfsra pdfsra] [pdl fsrl] rst_bridge
ALOGIC [clk20 rstn pdl fsrl] [ph1l ph2l rrlpl prel fsl] kedra_timing_vvp
.model kedra_timing_vvp d_cosim simulation="ivlng" sim_args=["kedra_timing.vvp"]
APHS   [ph1l ph2l prel fsl] [ph1i ph2i prei fsi] ph_bridge
.model ph_bridge  dac_bridge out_low=0 out_high=1 t_rise=5n t_fall=5n
ARRLP  [rrlpl] [rrlpi] rrl_bridge
.model rrl_bridge dac_bridge out_low=0 out_high=1 t_rise=2n t_fall=2n
* A solver aid, not a clock: breakpoints 2 ns before each clock edge at which the logic's outputs can change
* (cycles 2, 128, 128.5, 254, 258, 384, 384.5, 510 and 512 of each period, from the period start at 1.5868 us;
* PRE and FS change only at a period's start, cycle 512 of the one before).
* d_cosim runs Icarus forward to the end of each accepted step; where an output changes inside a long step, it
* shortens the step to the output's time, and if ngspice then shortens that step again Icarus is already past it
* ("time reversal" in the Icarus shim, an error that voids the run; doc/failures/cosim-time-reversal.md). A
* breakpoint just before each such edge keeps the step that holds the edge 2 ns long.
VBKP   bkp 0 PWL(0 0 95.6562n 1 6248n 0 6272.41n 1 12400.3n 0 12595.7n 1 18748n 0 18772.4n 1 24900.3n 0 24998n 1
+ 25000n 0) r=0 td=1.5868462u
RBKP   bkp 0 1meg
