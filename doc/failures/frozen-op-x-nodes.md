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

**Second cause: the boost's series gates.** With the nodesets in, the boost bench's op (inputs open) still failed at
ff_1v32_70c with BST high (build/bff), and one of the noise bench's seven analyses at ff (build/v_np3). A copy of the
boost run's deck, run by hand with itl1=1, showed NaN on every node after the first Newton step. Cut down one group
at a time (/tmp/bx, copies of the extracted netlist): without the BST gates (BOP to BQ) it converged, without the
boost's chopper (BQ to Z) it did not, and with the BST gates swapped for 1 kohm resistors it converged by Newton
alone. A transmission gate that conducts with both ends at the same DC is what the first step could not take. Fix:
frozen.inc puts 1 Gohm (noiseless) from each BQ to its drive BOP/BON, in parallel with the gates: the same DC, a
millionth of their conductance, no change to the AC or the noise. (A first fix solved the op with BST low and then
high; it held the explicit op only, since every later analysis solves the op again from the nodesets.)
