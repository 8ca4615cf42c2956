# The model fault errored in CI: an ngspice message inside an echoed figure

**What failed.** In the clean-clone CI run at 95e00af the planted fault model_cs_row_open did not count as caught:
at tt_1v20_27c the model bench exited 1 with `frozen.log: no line 'op_vgn = ...'`, so its run gave no value
instead of a failing one (signoff: "no item of spec:model_gain went from pass to fail"; SIGNOFF FAIL).

**Cause.** model/run.py sent ngspice's output and its messages into one file. The echoed figures go through
ngspice's buffered output, the messages ("Note: Starting dynamic gmin stepping") through its unbuffered one, so a
message landed inside the line: `op_vgn = 0.4834Note: Starting dynamic gmin stepping` then `22`. The simulation
itself had run; any bench run could have met it, the fault's only by chance.

**Fix.** Each block run's messages go to NAME.err beside NAME.log; the parse reads the output alone and the error
and operating-point checks read both. Checked by hand: signoff sim model at tt on the project (gain_err_db
0.0002) and on a copy with the fault applied and its layout rebuilt (gain_err_db 0.5631: model_gain fails).
