# The RRL OTA's CM loop rang at 70 kHz through VGN

- **What failed.** rrl_settle at tt_1v20_27c read 70 periods (`signoff sim signoff/kedra.toml settle --corner
  tt_1v20_27c`, extracted core): after settling by period 20 the per-period mean of RRP-RRN wandered by up to 15 %
  of its final value, and GN's common mode by +-3 mV, period to period.
- **Cause.** A scratch copy of the settle deck with the RRL OTA's inner nodes saved (0.75 ms, tt) showed its
  OUT-pair CM loop oscillating at 70 kHz: 50 mV on its mirror node DRG, +-70 mV on the outputs' common mode and
  +-25 mV on VGN itself. The OTA compares its outputs' CM with VGN on a replica pair of w 10 um, l 20 um (about
  1.2 pF of gate); VGN had 600 fF of decoupling behind the bias replica's 0.8 Mohm, so VGN followed the loop's
  inner node through that gate capacitance and the loop lost its reference. Its block bench drives VGN from an
  ideal source, where the loop is stable.
- **Fix.** 10 pF (2 x 5 pF) on VGN to VSS and on VBP to VDD in ip/bias.spice. The same scratch run then shows
  the OUT pair's CM within 1 mV of VGN and 1 mV left on DRG.
