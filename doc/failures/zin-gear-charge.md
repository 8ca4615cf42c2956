# gear read the chopped input's charge about 20 % high

**What failed.** The boost's trim was fitted with the electrode bench on gear at reltol 1e-3 (runs build/el2,
build/el28, build/el31, build/bt2.5: zin 10.58 / 9.41 / 10.42 Mohm at tt / ss / ff with the 2.5 um trim). The
clean-clone CI run, with the electrode and zin_low decks on trap at reltol 1e-3, read 8.38 / 8.15 / 8.35 Mohm with
the same trim, and the unboosted input (zin_low, tt) 0.802 where gear had read 0.927 Mohm.

**Cause.** The integrator, not the circuit. zin_low at tt on four settings (scratch copies of the deck,
build/integ/r): gear at 1e-3 0.927, gear at 1e-4 0.850, trap at 1e-3 0.801, trap at 1e-4 0.802 Mohm. Trap has
converged; gear's damping loses part of each chopping edge's charge spike, and less charge drawn reads as a higher
impedance. With the boost on, the residual charge is a small difference of two large ones, so gear's error grows
there (about 20 %). The unboosted input draws more than C_S + C_p alone would (0.80 Mohm is 15.6 pF a side): with BST
low the boost's chopper still swaps Z between the floating BQ nodes at each edge, a small switched capacitor on X.

**Fix.** The electrode and zin_low decks run on trap at reltol 1e-3 (converged within 0.2 % against 1e-4). The
trims' table in doc/design-note.md keeps its gear figures with this caveat; the trim kept is judged by the CI run's
trap figures, and the row zin is pending with them (signoff/pending).
