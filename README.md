# kedra

kedra is a chopper-stabilised, capacitively coupled instrumentation amplifier for the biopotential front end of a
wearable patch, on IHP SG13G2 with sg13_lv MOS: 40 dB closed-loop gain, at most 25 nV/rtHz input-referred around
the chopping frequency, at most 11 uW, from 1.08 to 1.32 V and 0 to 70 C. It follows the push-pull inverter-input
amplifier with a capacitor-reuse ripple reduction loop (RRL) of Hu, Lin and Gupta, "A 197.1-uW Wireless Sensor
SoC With an Energy-Efficient Analog Front-End and a Harmonic Injection-Locked OOK TX", IEEE TCSI 2021, section III,
moved to one 1.2 V supply and a 40 kHz chopping frequency (what changed: [doc/design-note.md](doc/design-note.md)).

This is step 2: every block in transistors, the input core drawn (DRC clean, LVS matched) and simulated extracted
in every bench, every locked transistor row at its three corners. The model, the timing logic and the datasheet
are step 3 (all listed in [signoff/pending](signoff/pending)).

## Block diagram

```
        PH1 PH2 (f_CH = 40 kHz)     PBT ─[PMOS tail 7.2 uA]─┐   RRLP (24.4 ns at T/4, 3T/4)   PRE (4 periods)
 INP ─1k─[CH1]─C_S─┬─ GN ─[NMOS]─┐                          │                                      PH1 PH2
 INN ─1k─[CH1]─C_S─┤  │          ├─ O1 ─┬─[CH2]─ A2 ─[amp2: Miller 2-stage, f_u 31 kHz]─┬─► OUTP/OUTN (2 pF)
                   │  C_INT ─ GP─[PMOS]┘ │                                              │        ▲ CMC2
                   │  (20 pF)   [NMOS tail, CMC1]                                        │        │
                   │                     ├─► rrl_ota (chopped, A 1.4) ─┬─ R_sw ─► GN     ├─► sc_cmfb2
                   │                     │                             └─ R_sw ─► GP     │
                   │                     └─► sc_cmfb1 ─► CMC1 (NMOS tail)               │
                   └─ C_F ─[CH3]◄────────────────────────────────────────────────────────┘
 IBIAS ─[bias: mirror tree, PRE boost]─► NB, PB, PBT, VBP, VGN, VCM
```

| Block (file) | What it is |
|---|---|
| `ip/kedra_core.spice` (drawn: `layout/kedra_core.py`) | CH1, C_S (10.1 pF), C_F (101 fF), CH3, the push-pull pair (3.6 uA a side) between a PMOS tail and an NMOS tail, C_INT (20 pF), the four rhigh resistors of 1.74 Mohm switched at both ends, PRE switches, CH2, clock inverters |
| `ip/rrl_ota.spice` | RRL amplifier, chopped at input and output, two output pairs (centred on VGN for GN, A 1.45, and on VBP for GP, A 1.36) |
| `ip/amp2.spice` | Miller two-stage second amplifier, NMOS input in weak inversion, degenerated PMOS loads, unity gain near 31 kHz |
| `ip/sc_cmfb.spice` | switched-capacitor CMFB, used on O1 (into the NMOS tail) and on the output (into amp2) |
| `ip/bias.spice` | mirror tree from the 200 nA IBIAS: NB, PB, PBT, VBP, VGN, VCM, and a start-up boost of VBP and VGN during PRE |
| `ip/kedra.spice` | `kedra_open` (core, RRL OTA, amp2, bias) and `kedra` (with both CMFB loops): not a signoff cell |

![the drawn core](doc/plots/kedra_core_layout.png)

The drawn core, 324.5 x 337.5 um: the C_S/C_F unit array (left, dummy ring), C_INT (right), the PMOS row, the
wiring channel and the NMOS row (bottom). Rendered by `layout/plot_core.py` from `make core`'s GDS.

## Results

The table is made by `scripts/results_table.py` (`make results`) from the clean-clone CI run of this step;
until that run has finished it stands here without figures.

What the table says: on the drawn core, extracted, every locked transistor row of the specification is met at its
corners: closed-loop gain, noise (the estimate from .noise with the choppers frozen, around f_CH, with amp2's
noise counted at baseband where the chopped amplifier puts it: doc/design-note.md, "Noise"), residual offset,
chopping ripple and PSRR over ten mismatch samples at each corner, both phase margins, RRL settling and power at
tt. The stretch noise row (18 nV/rtHz) is not reached. The project's own row for the in-band density at 10 Hz
misses at ff by a few hundredths, with its attempts in doc/failures/amp2-flicker-10hz.md. The model rows wait for
the model (step 3). Everything that is not met or not built is in [signoff/pending](signoff/pending), with its
reason.

![gain bench at tt](doc/plots/gain_tt.png)
![settle bench at tt](doc/plots/settle_tt.png)
![loop gains at tt](doc/plots/loops_tt.png)

The plots are made by `scripts/plots.py` (`make plots`) from the same signoff run as the table.

## Use

Tools the project needs, as on this machine: ngspice 45, Python 3.11 with the packages of requirements.txt
(NumPy, pytest, matplotlib, klayout), the IHP SG13G2 kit under `$PDK_ROOT`, KLayout, Magic and Netgen (which
signoff runs for the core's DRC, extraction and LVS), and **signoff**, the project's sign-off tool. signoff's last
line is its verdict: only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that all that fails is on the pending
list.

    make sim                   # the main job: every bench at tt_1v20_27c through signoff sim, as a table
    make sim CORNER=ss_1v08_0c # another corner: tt_1v20_27c, ss_1v08_0c or ff_1v32_70c
    make test                  # pytest, the drawn core, then signoff run of signoff/kedra_core.toml and signoff/kedra.toml
    make core                  # the drawn core into build/layout/kedra_core.gds, and its PNG
    make block BENCH=sc_cmfb_tran   # a block bench of benches/blocks/, from the project's root
    make tables                # gm/ID tables of sg13_lv from ngspice sweeps, into build/tables
    make results               # the results table above, from the last signoff runs (scripts/results_table.py)
    make plots                 # the PNGs above, from the last signoff run

`make sim` and `make test` each do all the set-up on a fresh machine first (the Python packages of
requirements.txt, once), and both build the drawn core's GDS that signoff extracts. `.ci/run` checks the tools,
installs the same packages and runs `make test`, then prints the pending list, the wall time and the summed run
time of the simulations.

## Where things are

- `ip/`: the five blocks and `kedra.spice`; `layout/`: the core's drawing script (`kedra_core.py`), its PNG script
  and `coupling.py`, a design-time check of the extracted core's clock coupling (run after `signoff extract
  signoff/kedra_core.toml kedra_core`; not part of CI).
- `benches/`: plain ngspice decks, one for each family of rows (gain, noise, chop, pm, settle) and the core's own
  (core_ratio), with the shared stimulus in `benches/common/`; `benches/measure/`: the measurement scripts (run by
  signoff as `post`), with their pytest cases in `tests/`; `benches/blocks/`: the block benches used to design
  each block (`make block`).
- `signoff/kedra.toml`: cells (the core with its layout, extracted), benches, the project's own rows (`gain_tt`,
  `rrl_suppression_tt`, `rrl_gp_share_tt`, `vn_10hz`) and the planted faults (`tests/faults/`);
  `signoff/kedra_core.toml`: the drawn core alone (DRC, LVS, its C_S/C_F row, a planted layout fault);
  `signoff/kedra.limits.toml`: the locked rows; `signoff/pending`: what is not met or not built.
- `doc/design-note.md`: changes from the paper and the derivations; `doc/design_review.rst`: the review table;
  `doc/failures/`: one note per design failure met.
