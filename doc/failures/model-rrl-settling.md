# The model's RRL settles unlike the transistors'

**What failed.** No locked row (the model's rows are its 2 kHz gain and its THD), but the model's RRL corner is not
the transistors'. The settle bench's stimulus on the model (model/long.py: an offset at stage 1's input equal to
the bench's 0.2 uA between O1P and O1N; the fit of the model bench at tt_1v20_27c) gives rrl_settle_periods 89,
k_s 0.224 a pulse, rrl_s 146 and rrl_gp_share 1.16, where the transistors give 17, 0.121, 107 and 1.43 (README table
and doc/design-note.md, "RRL", signoff sim settle).

**Cause, as far as found.** The model's RRL has two states, GN's and GP's charge, and so two modes: the fast one,
which O1 sees, decays by k S a pulse; the other, GN and GP moved against each other so that O1 hardly sees it,
decays only by C_sw/C, 0.15 % a pulse, and its remainder after the fast decay (about 15 % of the final residual)
is the model's 89-period tail. Ruled out: A_RRL with the choppers running (a block transient of rrl_ota on the bias
block, DC input: 1.567 and 1.437 at T/4 and 3T/4 against 1.621 and 1.445 frozen, 3 %); the RRL OTA's large-signal
transfer (a DC sweep, frozen in PH1: the OUT pair's output jumps to +-0.70 V past about +-40 mV in, a stronger
correction at the start, not a weaker one; a tanh limit at 60 mV gave k_s 0.113 but is not the OTA's curve and left
the tail). Not yet examined: the gates' tunnelling conductance and GN's common mode 24 mV under VGN in the chopped
run, which the frozen fit does not see.

**Fix.** None yet: the model keeps the linear RRL (A_RRL, its output pole, C_SW per pulse) that its block runs give.
signoff/pending names it (kedra_model_rrl_settle). The gain at 2 kHz and the THD do not depend on it: the RRL
corrects only what sits at DC at GN and GP.
