* ======================================================================================================================
* timed_clocks.inc: PH1, PH2, RRLP and PRE from timed sources
* ======================================================================================================================
* The clocks of the chop, settle, electrode and zin_low decks and the model's gain run (the gain deck takes them
* from rtl/kedra_timing.sv: logic_clocks.inc). Logic
* levels 0/1 V on ph1i, ph2i, rrlpi, prei for clock_drivers.inc. They follow the logic's timing (512 cycles of
* 20.48 MHz a period, f_CH = 40 kHz, T = 25 us, 100 periods = 2.5 ms) from the release of its reset at t = trel,
* the includer's parameter: 0 where the clocks run from the start of the supply's ramp (electrode, zin_low, the
* model's gain run), four periods where the reset is held with the supply up first (chop, settle). Until trel the
* logic holds its reset: PRE high, PH1, PH2, RRLP and FS low. From trel:
*   PH1   high 0.1 to 12.4 us (5 ns edges)        PH2   high 12.6 to 24.9 us (200 ns dead time)
*   RRLP  the clock's high phase, 24.4 ns at half height (2 ns edges), at T/4 and 3T/4, a pair every period from
*         period 5 (1-based), right after PRE (DR13, DR20)
*   PRE   high for the first four periods after the release (trel to trel + 100 us)
* PWL sources repeated with r=0, not PULSE: ngspice 45 drops PULSE breakpoints (a bare deck with these settings
* stepped over 15 of 100 PH1 edges and 17 of 96 RRL pulses; doc/failures/pulse-breakpoints.md).
VPH1I ph1i  0 PWL(0 0 0.1u 0 0.105u 1 12.395u 1 12.4u 0 25u 0) r=0 td={trel}
VPH2I ph2i  0 PWL(0 0 12.6u 0 12.605u 1 24.895u 1 24.9u 0 25u 0) r=0 td={trel}
VRLPI rrlpi 0 PWL(0 0 6.25u 0 6.252u 1 6.2744u 1 6.2764u 0 18.75u 0 18.752u 1 18.7744u 1 18.7764u 0 25u 0) r=0 td={trel+100u}
VPREI prei  0 PWL(0 1 {trel+100u} 1 {trel+100.005u} 0)
*   FS    high for 40 periods after PRE (trel + 100 us to trel + 1.1 ms): the servo's fast settle (step 5)
VFSI  fsi   0 PWL(0 0 {trel+100u} 0 {trel+100.005u} 1 {trel+1100u} 1 {trel+1100.005u} 0)
