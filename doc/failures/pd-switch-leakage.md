# PD's switches: 40 nA in power-down at ff, and 1 % of IBIAS taken in operation

- **What failed.** (1) The pd bench at ff_1v32_70c (`signoff sim signoff/kedra.toml pd --corner ff_1v32_70c`,
  build/p_pd_ff_a) read idd_pd_na 39.6 against the row's 50, with 5 nA at tt and ss. (2) In operation, the stage-1
  current at ff fell from 6.88 to 6.79 uA once PD's switches were in (an op of the frozen set-up), and the noise
  bench at ff read fe_nv 24.06 against 23.99.
- **Cause.** (1) Per-block supplies in a scratch copy of the pd deck (schematic core): the bias block 26 nA of the
  41, of which 9.7 nA through the VBP boost's eight NB units, whose drains PRE (held high in PD) ties to VBP at VDD;
  the PRE and PD inverters' PMOS, off with VDD across them at l=0.13u, 1.7 nA each at ff and 70 C. (2) PD's NMOS
  pull-downs on NB and VGN, at l=0.5u, leak 2.1 nA at ff with 0.2 V across them (sg13_lv's longer NMOS has the lower
  threshold): 1 % of IBIAS taken from the NB diode, so every NMOS copy, the stage-1 tail's branch too, ran 1 % low.
  Also seen on the way: the VCM divider's switch first written with its terminals out of order (d g s b) tied PD's
  0 V to VDD (65 uA in the op).
- **Fix.** The boost's branches switched off in PD (XBGD, XBPD in series with their PRE switches); the PRE and PD
  inverters' PMOS at l=0.5u (0.13 nA off); NMOS pull-downs at the minimum w=0.3u l=0.13u (0.12 nA at 0.2 V), PMOS
  pull-ups at w=0.3u l=1u (about 0.05 nA). idd_pd_na at ff then 25.4 (build/p_pd_ff_b) and the stage-1 current at ff
  back at 6.87 uA before the trim (op of the frozen set-up).

A later change raised it again: parking the outputs at VDD (so that C_c holds no charge through PD; the release
otherwise slewed it for 450 us) puts VDD across amp2's sinks M7, 2.4 nA a side at ff, and opened a path through MC
(doc/failures/pd-amp2-cmc-switch.md); with MC's drain switch idd_pd_na is 32.6 at ff (build/p_pd_ff_f), 5.9 at tt
and 3.5 at ss.
