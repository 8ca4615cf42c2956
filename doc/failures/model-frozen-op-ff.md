# The model bench's frozen deck lost its operating point at ff_1v32_70c

**What failed.** The model bench's frozen block run (kedra_open in benches/common/frozen.inc, op and four AC runs)
stopped at ff_1v32_70c: gmin stepping and source stepping failed, ngspice fell back to a transient op and the run
ended in nan (model/run.py refuses a transient op). The same circuit in the pm bench converges by source stepping.

**Cause.** The deck also held the design's two unit capacitors (cap_cmim of C_S/C_F and of C_INT), each on its own AC
source, to read their value at the corner. Removing them alone (the input sources, the current injections into O1
and GP kept) brought the op back by source stepping; with them it failed at every try (scratch copies of the deck).
Two capacitors on their own nodes change nothing at DC, so this is the stepping's path, not the circuit.

**Fix.** The unit capacitors moved to the amp2 block deck (model/run.py, amp2_deck), read at 10 kHz there. The frozen
deck converges at the three corners.
