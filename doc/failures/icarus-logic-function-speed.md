# The model bench's THD run took 7.5 minutes a corner with step 5's timing logic

- **What failed.** This was the CI time, not a row. In the clean-clone CI run at 821b371 the model bench took 721 to
  731 s at tt and ss, against about 250 at step 4. Its 54 Hz THD run in Icarus, which runs rtl/kedra_timing.sv as
  the clock source, took 7.5 minutes of that. The run summed 3.02 CPU-hours.
- **Cause.** Step 5's logic decodes cycles with a function of the counter's state, `at_c(u, s, n)`. Icarus re-ran it
  in every continuous assignment that used it, at every cycle, and 512 times in the loop of `next_in` at each ph
  edge. 10 ms of the logic alone took 11.1 s in Icarus, against 0.8 s for step 4's logic.
- **Fix.** The decode is a macro, KEDRA_AT_C(n), a plain expression. The same 10 ms then takes 3.2 s. The flow gives
  the same netlist: 142 cells, 5.7616 uW, the same slacks. The logic bench and reset test pass.
- **Not taken.** next_in rewritten as a comparison of 8 u + the state's number simulated in 1.7 s, but it synthesised to
  147 cells and 6.20 uW.
