# k*S undecided on the settle bench with step 4's network

**What failed.** `signoff sim signoff/kedra.toml settle --corner tt_1v20_27c --schematic` on step 4's capacitor
network (C_D and the boost in, run build/s1) gave no figures: the post stopped with "fewer than three periods of
decaying error: k*S undecided", and with it rrl_settle, rrl_suppression_tt and rrl_gp_share_tt were not measured.

**Cause.** k*S was fitted to |error| from its peak while each period's error stayed over a tenth of the peak. After
PRE's release the main loop's start-up swings RRP-RRN through its final value (periods 5 to 12: -126, +2, +83,
+68, -5 mV against a final -2.8 mV), so the period right after the peak sat within a tenth of the peak and the fit
had one point. Step 3's circuit swung the same way (-112, -14, +74 mV) and passed the tenth by 0.2 mV. The RRL was
not at fault: the same run settles by period 17 (rrl_settle_periods, read from its wave.txt by the fixed script),
as step 3's did.

**Fix.** benches/measure/settle.py fits the error's envelope (each period's largest |error| over it and every later
period) from the raw peak: a monotone decay is unchanged, a ringing one is measured by the decay of its envelope.
On the same records k_s reads 0.217 (step 4, build/s1) and 0.201 (step 3's netlist, build/base_settle) where the
old fit gave 0.121 on step 3's CI run: the envelope counts the ringing's decay as well, so the figure is larger
than before and no longer compares with the design note's earlier k*S figures. A pytest case with a ringing error
that sits on the final value for a period checks it.
