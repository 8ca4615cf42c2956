# The frozen benches' operating point at ff_1v32_70c with the faster RRL OTA

- **What failed.** With the RRL OTA re-sized for A_RRL about 1.4 (two CM loops, each a PB-fed node with an NMOS
  shunt), the noise and pm benches at ff_1v32_70c stopped with "Transient op failed, timestep too small" after
  gmin and source stepping failed (`signoff sim signoff/kedra.toml noise --corner ff_1v32_70c`, schematic and
  extracted alike). The OTA's op alone at the same corner converges by gmin stepping (a plain deck with ideal
  biases).
- **Cause.** Newton has to find the OTA's two CM loops and the stage-1 and amp2 CM keepers together from guesses
  that were written for the first cut (GP near vdd - 0.35 V); at ff VBP sits at 0.90 V and VGN at 0.34 V.
- **Fix.** benches/common/frozen.inc gives nodesets for GN, GP, the RRL outputs and the OTA's internal CM nodes
  (SRCP, SRCG, the mirror nodes) on lines of vdd through the three corners' op values (VGN 0.60/0.48/0.34 V and
  VBP 0.40/0.64/0.90 V at ss/tt/ff). noise and pm then converge at the three corners with no transient-op fallback.
- **Still open.** At the crossings ff transistors with 1.08 V and 70 C, and ff with wcs passives (build/ scratch
  configuration, outside CI), pm's later AC runs (each solves the op again) fall back to a transient op; noise
  converges there. Listed in signoff/pending (kedra_frozen_op_crossings).
- **Then.** With the RRL resistors switched at both ends and the core extracted, noise at ss_1v08_0c stopped again:
  "singular matrix: check nodes xopen.xcore.net_..." in source stepping, on the islands of rhigh between two open
  switches (RRLP is low in the frozen benches). frozen.inc now sets `.options rshunt=1e12`: a 1e12 ohm conductance
  from every node to ground on the matrix diagonal, three decades above every bias path it sits beside.
- **And then.** With the core schematic (the noise bench's device split at ff_1v32_70c), the first op converged by
  source stepping but the later .noise analyses, each of which solves the op again, fell back to a transient op.
  frozen.inc sets gmin to 1e-11 S (ngspice's default 1e-12): every analysis then converges by Newton (a scratch
  copy of the deck at ff: 13 analyses, no fallback; with itl1 raised, or more gmin and source steps, it still fell
  back).
