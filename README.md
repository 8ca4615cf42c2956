# kedra

kedra is a chopper-stabilised, capacitively coupled instrumentation amplifier for the biopotential front end of a
wearable patch, on IHP SG13G2 with sg13_lv MOS: 40 dB closed-loop gain, at most 25 nV/rtHz input-referred around
the chopping frequency, at most 11 uW, from 1.08 to 1.32 V and 0 to 70 C. It follows the push-pull inverter-input
amplifier with a capacitor-reuse ripple reduction loop (RRL) of Hu, Lin and Gupta, "A 197.1-uW Wireless Sensor
SoC With an Energy-Efficient Analog Front-End and a Harmonic Injection-Locked OOK TX", IEEE TCSI 2021, section III,
moved to one 1.2 V supply and a 40 kHz chopping frequency (what changed: [doc/design-note.md](doc/design-note.md)).
Its timing logic makes the chopping clocks, the RRL pulses and the precharge from a 20.48 MHz clock, and a fitted
real-number model carries the long records. The datasheet is [doc/datasheet.md](doc/datasheet.md).

This is step 5, beyond the specification, toward a patch on a person: power that holds over mismatch, a power-down
pin and timing logic at lower power. The bias tree's diodes became arrays of the mirror unit and its replicas run at
less current: power at tt falls from 10.72 to 10.24 uW and stays under 11 uW on every mismatch sample (row
`power_mc`). PD turns every current off, the bias tree's too, and parks GN, GP and the outputs (row `idd_pd_na`,
bench `pd`). The timing logic counts with a gated Johnson counter, takes PD and a fast-settle request and gives FS;
it draws 5.8 uW where it drew 33, against the 2 uW asked (pending: a count of every 20.48 MHz cycle costs about that
much on this kit). The electrode-offset servo (`ip/dsl.spice`) was built as a first cut and holds the gain with
50 mV of electrode offset, but it is **not in the product**: its OTAs' noise reaches the input unshaped and the
supply tone reaches its outputs, so with it in, the locked noise and PSRR rows fail (86 nV/rtHz and 60 dB at tt).
C_D's plates stay on VCM, and the servo's rows are pending with its findings (doc/design-note.md, "The
electrode-offset servo"). Step 4 built the boost (BST high, the product's mode): the input impedance at 2 kHz rises
from 0.8 to about 8.4 Mohm (10 asked, pending) and the gain holds behind the 51 kohm of the ECG standards' electrode
network. Every block is in transistors, the input core drawn (DRC clean, LVS matched) and simulated extracted in
every bench; the timing logic (`rtl/kedra_timing.sv`) is checked in Icarus, taken through the kit's OpenROAD flow
and runs inside the gain bench through ngspice's d_cosim; the real-number model (`model/kedra.sv`) is fitted from
block runs at each corner. The chop and settle benches start as the datasheet's rst_n asks, the supply ramping with the
logic's reset held and the logic released four periods later; from that start the RRL OTA's OUT-pair common-mode loop
could rest in a second state, which its latch release XRLG (`ip/rrl_ota.spice`) removes: both RRL output pairs settle
within 9 to 11 periods of the release (row `rrl_reset_settle`, at most 60).

## Block diagram

```
                                PBT ─[PMOS tail, 7.2 uA]
                                            │ PS
    PH1 PH2 (f_CH 40 kHz)       GP ─[PMOS pair]─┐           RRLP: 24.4 ns at T/4, 3T/4       PH1 PH2
 INP ─1k─[CH1]─C_S─┬─ GN ─[NMOS pair]───────────┴─ O1 ─┬─[CH2]─ A2 ─[amp2: Miller, f_u 31 kHz]─┬─► OUTP/OUTN (2 pF)
 INN ─1k─[CH1]─C_S─┤  ├─ C_INT (20 pF) ─ GP     │      │                                      │        ▲ CMC2
       X ┘   ▲     │  └─ C_D ─ DP/DN (on VCM: the servo is not in)                              │        │
             │     │              [NMOS tail ◄ CMC1]    ├─► rrl_ota (chopped, A 1.4) ┬─ R_sw ─► GN ├─► sc_cmfb2
             │     │                                   │                            └─ R_sw ─► GP │
             │     │                                   └─► sc_cmfb1 ─► CMC1                       │
             │     └─ C_F ─[CH3]◄─────────────────────────────────────────────────────────────────┤
             └──── C_B ─[CHB]─[BST gates]◄────────────────────────────────────────────────────────┘
 PRE (4 periods): GN to VGN, GP to VBP       IBIAS ─[bias: mirror arrays, PRE boost]─► NB, PB, PBT, VBP, VGN, VCM
 PD: the bias tree off (NB, VGN to VSS; PB, PBT, VBP to VDD; VCM's divider open), amp2 off, outputs to VSS, PRE held high
 clk 20.48 MHz, rst_n, pd, fsr ─[kedra_timing: 512 cycles a period]─► PH1, PH2, RRLP, PRE, FS;  BST: static (boost on)
```

| Block (file) | What it is |
|---|---|
| `ip/kedra_core.spice` (drawn: `layout/kedra_core.py`) | CH1, C_S (12.95 pF), C_F (129.5 fF), C_D (1.04 pF, the servo's capacitor on GN, its plates on DP/DN), CH3, the boost (C_B, one unit and a trim, from the output through BST's gates and the chopper CHB onto the X nodes), the push-pull pair (3.6 uA a side) between a PMOS tail and an NMOS tail, C_INT (20 pF), the four rhigh resistors of 1.90 Mohm switched at both ends, PRE switches, CH2, clock inverters |
| `ip/rrl_ota.spice` | RRL amplifier, chopped at input and output, two output pairs (centred on VGN for GN, A 1.45, and on VBP for GP, A 1.36) |
| `ip/amp2.spice` | Miller two-stage second amplifier, NMOS input in weak inversion, degenerated PMOS loads, unity gain near 31 kHz; PD opens its CM control and parks the outputs at VSS |
| `ip/sc_cmfb.spice` | switched-capacitor CMFB, used on O1 (into the NMOS tail) and on the output (into amp2) |
| `ip/bias.spice` | mirror tree from the 200 nA IBIAS (the stage-1 tail's diode an array of 20 tail units fed by two NMOS units): NB, PB, PBT, VBP, VGN, VCM, a start-up boost of VBP and VGN during PRE; PD turns it off and parks its outputs |
| `ip/dsl.spice` (not in the product) | the electrode-offset servo's first cut: two Miller integrators, a duty-cycled transconductor, FS through 10 Mohm, chopped onto C_D; not wired into `kedra` (its noise and PSRR: signoff/pending, kedra_servo) |
| `ip/kedra.spice` | `kedra_open` (core, RRL OTA, amp2, bias) and `kedra` (with both CMFB loops): not a signoff cell |
| `rtl/kedra_timing.sv` (flow: `flow/`) | the timing logic: PH1/PH2 with 195 ns between them, RRLP as the clock's high phase at T/4 and 3T/4, PRE four periods from the release of `rst_n` or `pd`, FS 40 periods after PRE and on request (`fsr`); a gated Johnson counter, PD's clock gate |
| `model/kedra.sv` | the real-number model: chopped front end with Gm and the C_S/C_F/C_INT network, RRL integrator, amp2's DC curve, main loop |

![the drawn core](doc/plots/kedra_core_layout.png)

The drawn core, 351.8 x 345.3 um: the unit array of C_S, C_F, C_D and C_B (left, dummy ring), C_INT (right), the
PMOS row, the wiring channel and the NMOS row (bottom). Rendered by `layout/plot_core.py` from `make core`'s GDS.

## Results

The rows of the specification and of the project, with the figures of the clean-clone CI run at commit 9a4273e.
Ripple is half the peak-to-peak of OUTP-OUTN over periods 61 to 100, the 2 kHz tone fitted out, referred to the input
(over the gain of 100): an amplitude; read as peak-to-peak, it doubles.

| Row | Limit | Netlist | tt_1v20_27c | ss_1v08_0c | ff_1v32_70c | Model |
|---|---|---|---|---|---|---|
| gain | 39.5 to 40.5 dB | core extracted, other blocks schematic; clocks from the timing logic (d_cosim) | 39.89 | 39.85 | 39.93 | 39.88 / 39.8 / 39.93 |
| noise | <= 25 nV/rtHz | core extracted, other blocks schematic | 21.52 | 23.48 | 24.48 |  |
| noise_stretch | <= 18 nV/rtHz (stretch) | core extracted, other blocks schematic | **21.52 unmet** | **23.48 unmet** | **24.48 unmet** |  |
| offset | <= 30 uV | core extracted, other blocks schematic | 11 (10 samples) | 12.13 (10 samples) | 10.44 (10 samples) |  |
| ripple | <= 50 uV | core extracted, other blocks schematic | 16.86 (10 samples) | 14.29 (10 samples) | 9.04 (10 samples) |  |
| psrr | >= 70 dB | core extracted, other blocks schematic | 101 (10 samples) | 98.7 (10 samples) | 103.5 (10 samples) |  |
| pm_amp2 | >= 50 deg | core extracted, other blocks schematic | 85.38 | 91.36 | 78.71 |  |
| pm_cmfb | >= 50 deg | core extracted, other blocks schematic | 85.67 | 92.73 | 85.03 |  |
| rrl_settle | <= 60 periods | core extracted, other blocks schematic | 18 | 17 | 15 |  |
| power | <= 11 uW | core extracted, other blocks schematic; clocks from the timing logic (d_cosim) | 10.24 | - | - |  |
| model_gain | <= 0.2 dB | model (Icarus) against transistors (core extracted) | 0.0322 | 0.051 | 0.0307 |  |
| model_thd | >= 51 dB (stretch) | model (Icarus) against transistors (core extracted) | 108 | 105.3 | 109.7 |  |
| gain_tt | 39.5 to 40.5 dB | core extracted, other blocks schematic; clocks from the timing logic (d_cosim) | 39.89 | - | - | 39.88 |
| pm_amp2_tt | >= 50 deg | core extracted, other blocks schematic | 85.38 | - | - |  |
| rrl_suppression_tt | >= 10 | core extracted, other blocks schematic | 107.6 | - | - |  |
| rrl_gp_share_tt | >= 0.8 | core extracted, other blocks schematic | 1.784 | - | - |  |
| rrl_reset_settle | <= 60 periods | core extracted, other blocks schematic | 10 | 11 | 9 |  |
| vn_10hz | <= 25 nV/rtHz | core extracted, other blocks schematic | 22.61 | 24.73 | **25.43 unmet** |  |
| electrode_gain | 39.5 to 40.5 dB | core extracted, other blocks schematic; 51 kohm a side, BST high | 39.84 | 39.78 | 39.88 |  |
| zin | >= 10 Mohm | core extracted, other blocks schematic; 51 kohm a side, BST high | **8.486 unmet** | **8.29 unmet** | **8.457 unmet** |  |
| cmrr | >= 80 dB | core extracted, other blocks schematic; 51 kohm a side, BST high | 86.8 | 92.74 | 85.79 |  |
| zin_bst_low_tt | >= 0.8 Mohm | core extracted, other blocks schematic; BST low | 0.8038 | - | - |  |
| boost_loop_open | <= 0.95 | core extracted, other blocks schematic; choppers frozen, inputs open | 0.9364 | 0.9448 | 0.9182 |  |
| logic_failures | <= 0 | RTL (Icarus) | 0 | - | - |  |
| reset_failures | <= 0 | RTL (Icarus) | 0 | - | - |  |
| flow_drc | <= 0 | routed logic (OpenROAD) | 0 | - | - |  |
| flow_final_drc | <= 0 | routed logic (OpenROAD) | 0 | - | - |  |
| flow_antenna | <= 0 | routed logic (OpenROAD) | 0 | - | - |  |
| flow_klayout_drc | <= 0 | routed logic (OpenROAD) | 0 | - | - |  |
| flow_setup_slow | >= 0 ns | routed logic (OpenROAD) | 9.209 | - | - |  |
| flow_hold_slow | >= 0 ns | routed logic (OpenROAD) | 0.3033 | - | - |  |
| flow_setup_fast | >= 0 ns | routed logic (OpenROAD) | 9.537 | - | - |  |
| flow_hold_fast | >= 0 ns | routed logic (OpenROAD) | 0.0978 | - | - |  |
| flow_gate_hold_fast | >= 0 ns | routed logic (OpenROAD) | 0.1002 | - | - |  |
| model_gain_tt | <= 0.2 dB | model (Icarus) against transistors (core extracted) | 0.0322 | - | - |  |
| logic_power_uw | <= 2 uW | routed logic (OpenROAD) | **5.762 unmet** | - | - |  |
| logic_gate_sim | <= 0 | routed logic (OpenROAD) | 0 | - | - |  |
| power_mc | <= 11 uW | core extracted, other blocks schematic | 10.59 (10 samples) | - | - |  |
| idd_pd_na | <= 50 nA | core extracted, other blocks schematic | 4.738 | 5.582 | 25.91 |  |
| core_cs_cf_ratio | 99 to 101 | core extracted | 100.3 | 100.3 | 100.3 |  |

Made by scripts/results_table.py from `signoff run signoff/kedra.toml` (build/signoff/kedra) and `signoff run signoff/kedra_core.toml` (build/signoff/kedra_core) at commit 9a4273e. Worst value over the mismatch samples where a row has them; **unmet** marks a value outside its limit. Model: the model's closed-loop gain at the corners the row is judged at (the model bench), beside the transistors'. Ripple is half the peak-to-peak of OUTP-OUTN over periods 61 to 100, the 2 kHz tone fitted out, referred to the input (over the gain of 100): an amplitude, which read as peak-to-peak doubles.

From the clean-clone CI run at commit 9a4273e (`.ci/run`, exit 0: SIGNOFF OPEN for signoff/kedra.toml and SIGNOFF PASS
for signoff/kedra_core.toml, the six planted faults caught, 1673 s of wall time on 8 cores, 65 simulations and command
benches summing 10568 s, 2.94 CPU-hours); the same run's figures fill the datasheet, [doc/datasheet.md](doc/datasheet.md),
and the plots. Netlist: the drawn core extracted (capacitance, Magic through signoff) in every transistor bench;
rrl_ota, amp2, sc_cmfb and bias schematic (not drawn). Every bench runs BST high (the boost on, the product's mode) but
zin_low, and PD low but pd. The gain bench's clocks come from the timing logic itself, running in Icarus inside ngspice
(d_cosim), its rst_n released 0.5 us after the supply is in range; the chop, settle, electrode and zin_low benches use
timed sources with the logic's timing, chop and settle from a reset held four periods after the supply's ramp,
electrode and zin_low from the start of the ramp; noise, pm and boost freeze the choppers. Worst value over the ten
mismatch samples where a row has them; **unmet** marks a value outside its limit.

What the table says: every locked row of the specification is met at its corners on the extracted core with step 5's
bias: closed-loop gain, noise (24.48 nV/rtHz at ff, 24.22 at step 4: the stage-1 current is 4 % lower for the power
target), residual offset, chopping ripple and PSRR over ten mismatch samples at each corner (from the held reset: 12.1
uV at ss, 16.9 uV at tt and 98.7 dB at ss at worst), both phase margins, RRL settling, power at tt (10.24 uW, 10.72 at step 4)
and the model against the transistors at every corner. Both RRL output pairs settle within 11 periods of the reset's
release (rrl_reset_settle). Power holds on every mismatch sample (power_mc, 10.59 uW at worst against 11), and with PD
high the amplifier draws 4.7 to 26 nA (idd_pd_na, at most 50). Not met: the timing logic's power (5.76 uW against 2),
the input impedance with the boost on (8.3 to 8.5 Mohm against 10) and the in-band row at 10 Hz at ff (25.43 against
25). The electrode-offset servo is not in the product and its rows are not built (signoff/pending, kedra_servo). The
stretch noise row (18 nV/rtHz) is not reached. Everything that is not met or not built is in
[signoff/pending](signoff/pending), with its reason.

CI's time: 2.94 CPU-hours summed in the run at 9a4273e, within the 3.0 asked (about 88 minutes a core on a 2-core
machine); the chop bench's 30 runs took 5232 s of it (174 s each on average), the electrode bench's three 1024 s and
the settle bench's three 806 s. Each run's time is its wall time with eight running at once, and it moves with the
machine's load: the electrode deck at tt took 351 s in that run and 267 s with one other run beside it. The supply's
breakpoints every 50 ns through the start-up (benches/common/supply.inc) cost about 3 to 9 s a chopped run, 0.04 to 0.11
CPU-hours over CI's 44 (doc/design-note.md, "Issue 18's CI runs", has the runs at 04970bb: 2.44 CPU-hours).

![gain bench at tt](doc/plots/gain_tt.png)
![chopping-edge spikes at tt](doc/plots/spikes_tt.png)
![settle bench at tt](doc/plots/settle_tt.png)
![loop gains at tt](doc/plots/loops_tt.png)

The plots are made by `scripts/plots.py` (`make plots`) from the same signoff run as the table. The routed timing
logic (`flow/plot_layout.py`, from `make flow`'s GDS):

![the routed timing logic](doc/plots/kedra_timing_layout.png)

## Known issues

- **signoff's drc check does not show the kit's wide-line spacing rules** M1.e, M1.f, Mn.e and Mn.f (Metal2 to
  Metal5; Mn.f: 0.6 um beside a line wider than 10 um over a run of more than 10 um), among them
  `kedra_core:drc:kedra_core/M5.f`. It runs the kit's KLayout deck, which writes each of them as a separation
  between a metal and its own wide part; under this machine's KLayout 0.30.8 that gives no marker. On the core built
  with the planted bug `tests/faults/core_m5_plates_044.patch` (the unit array's MIM plates, 10.44 um wide, 0.44 um
  apart) the deck run as signoff runs it (`ihp-sg13g2.drc`, flat, BEOL) reports no M5.f item where
  `layout/wide_metal.py` reports 473. So `layout/wide_metal.py` checks these rules on the drawn core in `make test`
  and `make core`; it finds none on the core as drawn (the plates 0.6 um apart), and its pytest cases
  (`tests/test_layout.py`) hold drawn cases of each kind and that planted bug.

## Use

Tools the project needs, as on this machine: ngspice 45 (with its XSPICE d_cosim and Icarus shim), Icarus Verilog,
Python 3.11 with the packages of requirements.txt (NumPy, pytest, matplotlib, klayout, psutil), the IHP SG13G2 kit under
`$PDK_ROOT`, KLayout, Magic and Netgen (which signoff runs for the core's DRC, extraction and LVS),
OpenROAD-flow-scripts in `$FLOW_HOME` with OpenROAD and Yosys (the timing logic's flow), and **signoff**, the
project's sign-off tool. signoff's last line is its verdict: only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
means that all that fails is on the pending list.

    make sim                   # the main job: every bench at tt_1v20_27c through signoff sim, a progress line per bench, then the rows and figures
    make sim CORNER=ss_1v08_0c # another corner: tt_1v20_27c, ss_1v08_0c or ff_1v32_70c
    make test                  # pytest, the drawn core and its wide-metal check, then signoff run of signoff/kedra_core.toml and signoff/kedra.toml
    make core                  # the drawn core into build/layout/kedra_core.gds, its wide-metal check, and its PNG
    make model                 # the real-number model at CORNER: block runs, fit, Icarus, and the transistors' gain beside it
    make model-long            # the model's runs too long for CI (linearity, 8192-point spectrum), into doc/model_long_CORNER.md
    make logic                 # the timing logic's Icarus bench and reset test
    make flow                  # the timing logic through the kit's OpenROAD flow for ihp-sg13g2, its figures and layout PNG
    make datasheet             # doc/datasheet.md from the last signoff runs of make test
    make block BENCH=sc_cmfb_tran   # a block bench of benches/blocks/, from the project's root
    make tables                # gm/ID tables of sg13_lv from ngspice sweeps, into build/tables
    make results               # the results table above, from the last signoff runs (scripts/results_table.py)
    make plots                 # the PNGs above, from the last signoff run

`make sim` and `make test` each do all the set-up on a fresh machine first (a virtual environment in build/venv
with the Python packages of requirements.txt, once, so that a system Python that refuses pip does not matter; every
recipe runs with it first on PATH), and both build the drawn core's GDS that signoff extracts. `make sim` runs for
tens of minutes (the chop bench's ten mismatch samples); it prints each bench as it finishes and closes with the rows
judged at its corner (row, limit, value, met or not, the worst sample), then every figure. `.ci/run` checks the
tools (apt-installing what is missing, python3-venv included), runs `make setup` and `make test`, then prints the
pending list, the wall time and the summed run time of the simulations (each timed from its command line).

## Where things are

- `ip/`: the five blocks of the product, `kedra.spice`, and `dsl.spice` (the servo's first cut, not in the product); how each works, with its ports, is in `doc/blocks.md` (also in the
  datasheet). `layout/`: the core's drawing script (`kedra_core.py`), its PNG script, `wide_metal.py`
  (the kit's wide-line spacing rules, which signoff's drc check does not show: "Known issues" below; run by `make
  test` and `make core`) and `coupling.py`, a design-time check of the extracted core's clock coupling (run after
  `signoff extract signoff/kedra_core.toml kedra_core`; not part of CI).
- `rtl/kedra_timing.sv`: the timing logic; `rtl/tb/` and `rtl/run_logic.sh`: its bench and reset test; `flow/`:
  its OpenROAD flow (config, SDC, report, layout PNG).
- `model/`: the real-number model (`kedra.sv`), its Icarus bench, the fit-and-compare command (`run.py`) and the
  long runs (`long.py`).
- `benches/`: plain ngspice decks, one for each family of rows (gain, noise, chop, pm, settle, electrode, zin_low,
  boost, pd) and the core's own (core_ratio), and two decks run outside CI by `run_outside.sh`: the start after
  PD's release (`pd_release.sp`) and rrl_ota's CM loops from forced starts (`blocks/rrl_ota_start.sp`), with the shared stimulus in `benches/common/` (the gain bench's clocks come from the
  timing logic through d_cosim, `logic_clocks.inc`; the other chopped benches use timed sources with the logic's
  timing, `timed_clocks.inc`); `benches/measure/`: the measurement scripts (run by signoff as `post`), with their
  pytest cases in `tests/`; `benches/blocks/`: the block benches used to design each block (`make block`).
- `signoff/kedra.toml`: cells (the core with its layout, extracted), benches, the project's own rows and the
  planted faults (`tests/faults/`); `signoff/kedra_core.toml`: the drawn core alone (DRC, LVS, its C_S/C_F row, a
  planted layout fault); `signoff/kedra.limits.toml`: the locked rows; `signoff/pending`: what is not met or not
  built.
- `doc/datasheet.md`: the datasheet (generated by `make datasheet`); `doc/design-note.md`: changes from the paper
  and the derivations; `doc/design_review.rst`: the review table; `doc/failures/`: one note per design failure met.
