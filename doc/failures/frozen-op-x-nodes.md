# The frozen benches' op failed at ss and ff on the redrawn core

**What failed.** With step 4's core drawn and extracted, `signoff sim signoff/kedra.toml noise pm` (run
build/v_np) gave no noise figures at ss_1v08_0c and ff_1v32_70c: in the noise deck's seven analyses, each of which
solves the op again, the op failed in every method (dynamic and true gmin stepping, source stepping, the transient
op: "timestep too small") in one analysis of two, with NaN on every node from the bias tree on; the others
converged by gmin or source stepping. The boost bench's op at ff failed the same way with one trim (2.8 um) and not
with others. Step 3's extracted core had converged by Newton at the three corners.

**Cause.** Newton's start. The nodesets of benches/common/frozen.inc set the gates, the references and the RRL OTA's
inner nodes, but not the core's nodes between the choppers and the capacitors: X (C_S's chopper side), Y (C_F's)
and now the boost's Z and BQ, which reach their DC only through the frozen choppers' transmission gates. Started
at 0 V, the first Newton steps drove devices far outside their range (the rhigh model warns of V over its vmax) and
a NaN then stopped every later method in that analysis. A scratch deck with the noise bench's input and four ops
in a row at ff (build/optest/r2, variant a) failed its first op; with the nodesets below (variant e) all eight ops
(four `op`, and the ones inside the noise and ac analyses) converged by dynamic gmin stepping.

**Fix.** frozen.inc sets X, Y, Z and BQ of both sides to vdd/2 (the inputs' and the output's common mode). The noise,
pm and boost benches and the model's frozen deck include it.

**Second cause, the boost bench.** With the nodesets in, the boost bench's op (inputs open, held by 10 Gohm) still
failed at ff_1v32_70c with BST high (build/bff), where the same deck with BST low converged by Newton alone (a copy
of the run's deck run by hand, /tmp/bx/w1.sp). frozen.inc now gives BST from vdd through a VCVS (EBST, gain 1);
the frozen benches (noise, pm, boost and the model's frozen deck) solve the op with the gain at 0, then at 1 from
that solution. The boost bench then converges at the three corners with no failed method (build/bst3c).
