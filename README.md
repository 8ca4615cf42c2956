# kedra

kedra is a chopper-stabilised, capacitively coupled instrumentation amplifier for the biopotential front end of a
wearable patch, on IHP SG13G2 with sg13_lv MOS: 40 dB closed-loop gain, at most 25 nV/rtHz input-referred around
the chopping frequency, at most 11 uW, from 1.08 to 1.32 V and 0 to 70 C. It follows the push-pull inverter-input
amplifier with a capacitor-reuse ripple reduction loop (RRL) of Hu, Lin and Gupta, "A 197.1-uW Wireless Sensor
SoC With an Energy-Efficient Analog Front-End and a Harmonic Injection-Locked OOK TX", IEEE TCSI 2021, section III,
moved to one 1.2 V supply (what changed: [doc/design-note.md](doc/design-note.md)).

This is the first cut: every block in transistors, working together at the typical corner, with a bench for every
transistor row of the specification. The core is not drawn yet; the model, the timing logic and the datasheet
are not built yet (all listed in [signoff/pending](signoff/pending)).

## Block diagram

```
        PH1 PH2                 RRLP  PRE                          PH1 PH2
 INP ─[CH1]─C_S─┬─ GN ─[gm1 push-pull]─ O1 ─┬─[CH2]─ A2 ─[amp2: Miller 2-stage]─┬─► OUTP/OUTN (C_L 2 pF)
 INN ─[CH1]─C_S─┤  └─ C_INT ─ GP (PMOS)      ├─► rrl_ota (chopped) ─┬─ R_sw ─► GN │        ▲ CMC2
                │                            │                      └─ R_sw ─► GP │        │
                │                            └─► sc_cmfb1 ─► CMC1 (tail)          ├─► sc_cmfb2
                └─ C_F ─[CH3]◄─────────────────────────────────────────────────────┘
 IBIAS ─[bias: mirror tree]─► NB, PB, VBP, VGN, VCM
```

| Block (file) | What it is |
|---|---|
| `ip/kedra_core.spice` | CH1, C_S (10.1 pF), C_F (101 fF), CH3, the push-pull pair (3 uA a side) with its NMOS tail, C_INT (10 pF), the four switched rhigh resistors, PRE switches, CH2 |
| `ip/rrl_ota.spice` | RRL amplifier, chopped at input and output, A_RRL about 0.54, two output pairs (centred on VGN for GN and on VBP for GP) |
| `ip/amp2.spice` | Miller two-stage second amplifier, 0.5 uS weak-inversion input, unity gain near 15 kHz |
| `ip/sc_cmfb.spice` | switched-capacitor CMFB, used on O1 (into the tail) and on the output (into amp2) |
| `ip/bias.spice` | mirror tree from the 200 nA IBIAS: NB, PB, VBP, VGN, VCM |
| `ip/kedra.spice` | `kedra_open` (core, RRL OTA, amp2, bias) and `kedra` (with both CMFB loops): not a signoff cell |

## Results

| Row | Limit | tt_1v20_27c | ss_1v08_0c | ff_1v32_70c |
|---|---|---|---|---|
| gain | 39.5 to 40.5 dB | 39.91 | 39.85 | 39.93 |
| noise | <= 25 nV/rtHz | **25.75 unmet** | **25.96 unmet** | **31.47 unmet** |
| noise_stretch | <= 18 nV/rtHz (stretch) | **25.75 unmet** | **25.96 unmet** | **31.47 unmet** |
| offset | <= 30 uV | 9.638 (10 samples) | 9.949 (10 samples) | 8.89 (10 samples) |
| ripple | <= 50 uV | 26.06 (10 samples) | 17.88 (10 samples) | 17.93 (10 samples) |
| psrr | >= 70 dB | 94.3 (10 samples) | 87.44 (10 samples) | 94.96 (10 samples) |
| pm_amp2 | >= 50 deg | 91.23 | 93.81 | 90.65 |
| pm_cmfb | >= 50 deg | 76.43 | 76.31 | 78.16 |
| rrl_settle | <= 60 periods | **84 unmet** | **90 unmet** | **94 unmet** |
| power | <= 11 uW | 10.8 | - | - |
| model_gain | <= 0.2 dB | not run | not run | not run |
| model_thd | >= 51 dB (stretch) | not run | not run | not run |
| gain_tt | 39.5 to 40.5 dB | 39.91 | - | - |
| rrl_suppression_tt | >= 10 | 29.73 | - | - |
| rrl_gp_share_tt | >= 0.8 | 1.429 | - | - |

Made by scripts/results_table.py from the `signoff run signoff/kedra.toml` of the clean-clone CI run (`.ci/run`, SIGNOFF OPEN, 1620 s on 8 cores) at commit ca1d818; schematic netlists (the core is not drawn yet). Worst value over the mismatch samples where a row has them; **unmet** marks a value outside its limit. The clean-clone CI run at commit c25cf0a (1716 s) gave the same table.

What the table says: at every corner the closed-loop gain, residual offset, chopping ripple, PSRR and both phase
margins meet their limits, and power meets its limit at tt, all on the schematic (the core is not drawn yet, so
the rows that the specification sets on the extracted core are shown on the schematic). Two rows are unmet:
noise (25.8 to 31.5 nV/rtHz against 25; doc/failures/noise-over-limit.md) and RRL settling (84 to 94 periods
against 60; doc/failures/gp-cm-drift.md). Power is met with little margin, for the same reason as the settling
miss (kedra_power_margin). The model rows wait for the model (step 3). All of it, with the
reasons, is in [signoff/pending](signoff/pending).

![gain bench at tt](doc/plots/gain_tt.png)
![settle bench at tt](doc/plots/settle_tt.png)
![loop gains at tt](doc/plots/loops_tt.png)

The plots are made by `scripts/plots.py` (`make plots`) from the same signoff run as the table.

## Use

Tools the project needs, as on this machine: ngspice 45, Python 3.11 with NumPy and pytest, the IHP SG13G2 kit
under `$PDK_ROOT`, and **signoff**, the project's sign-off tool. signoff's last line is its verdict: only
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that all that fails is on the pending list.

    make sim                   # the main job: every bench at tt_1v20_27c through signoff sim, as a table
    make sim CORNER=ss_1v08_0c # another corner: tt_1v20_27c, ss_1v08_0c or ff_1v32_70c
    make test                  # pytest of the measurement scripts, then signoff run signoff/kedra.toml
    make tables                # gm/ID tables of sg13_lv from ngspice sweeps, into build/tables
    make results               # the results table above, from the last signoff run (scripts/results_table.py)
    make plots                 # the PNGs above, from the last signoff run (needs matplotlib)

`make sim` and `make test` each do all the set-up on a fresh machine first (the Python packages of
requirements.txt, once). `.ci/run` checks the tools, installs the same packages and runs `make test`.

## Where things are

- `benches/`: plain ngspice decks, one for each family of rows (gain, noise, chop, psrr, pm, settle), with the
  shared stimulus in `benches/common/`; `benches/measure/`: the measurement scripts (run by signoff as `post`),
  with their pytest cases in `tests/`; `benches/blocks/`: the block benches that were used to design each block.
- `signoff/kedra.toml`: cells, benches, the project's own rows (`gain_tt`, `rrl_suppression_tt`,
  `rrl_gp_share_tt`) and the planted faults (`tests/faults/`); `signoff/kedra.limits.toml`: the locked rows; `signoff/pending`: what is not met or not built.
- `doc/design-note.md`: changes from the paper and the derivations; `doc/review.md`: the review table;
  `doc/failures/`: one note per design failure met.
