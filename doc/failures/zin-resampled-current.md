# The input impedance read from a resampled current

**What failed.** The zin_cmrr bench of step 3 printed 5.14 Mohm differential at tt, and the README, the datasheet
and the row zin_tt (at least 1 Mohm) carried it. The review of steps 2 and 3 (DR21) found about 1.1 Mohm from the
charge that the source delivers.

**Cause.** The chopped input draws its current as a train of charge spikes, one at each chopping edge, with the
time constant of the source resistance and C_S (1 kohm x 10 pF, about 10 ns). The deck resampled the current
(`linearize` at the 100 ns print step) before the DFT, so it read the current between the spikes and lost their
charge: the impedance came out four to five times too high. Nothing in the bench compared the figure with
1/(2 f_CH (C_S + C_p)), which says about 1.1 Mohm.

**Fix.** The electrode and zin_low decks integrate the differential current and the pins' differential voltage on
ngspice's own time points (`integ`) before anything is resampled; benches/measure/zin_cmrr.py takes each half
chopping period's charge (its mean current, exact whatever the spikes' shape) and fits the 2 kHz tone from those
means. A pytest case builds a chopped 10 pF's spike train with a known answer of 1.25 Mohm, and a second one shows
that the resampled current reads over twice that. With the step-4 network on the schematic at tt, BST low reads
1.165 Mohm (`signoff sim signoff/kedra.toml electrode zin_low --corner tt_1v20_27c --schematic`, the lead's run
build/el1).
