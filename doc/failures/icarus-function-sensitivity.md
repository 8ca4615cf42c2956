# A decode in a continuous assignment did not follow the counter in Icarus

- **What failed.** The reset bench (`bash rtl/run_logic.sh`, step 5's first cut of rtl/kedra_timing.sv): 69906 failed
  checks, all on instance g[3] (random power-up state, rst_n low from time 0): ph1 low in cycles 2 to 253 of the
  first period after the release. The logic bench passed.
- **Cause.** The cycle decodes were a function `at(n)` that read the counter (u and the Johnson state s) from the
  module, called in continuous assignments (`wire e_ph = ... at(1) | at(253) ...`). A continuous assignment is
  evaluated again when its operands change, and the function's only operands were constants: the variables it read
  inside are no operands, so Icarus does not have to follow them. In the logic bench other events woke the enables
  often enough for every check to pass; after g[3]'s deposited power-up state they kept a stale value. Checked both
  ways on the same benches: the old function fails g[3] again, the counter passed in as arguments passes.
- **Fix.** `at_c(u, s, n)` takes the counter as arguments, so every assignment that calls it follows u and s (reset
  bench 0 failures, RRL pairs 42 where the broken cut counted 18). The synthesised logic never had the fault (Yosys
  reads the function's body), only the simulation.
