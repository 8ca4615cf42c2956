* sc_cmfb: switched-capacitor common-mode feedback (kedra, used twice: stage-1 output O1 -> CMC1,
* amp2 output -> CMC2).
*
* Ports: VDD VSS SP SN CMC VREF VBIAS PH1 PH2
*   SP, SN  sensed differential outputs (CM near vdd/2)
*   CMC     CM control output, drives the NMOS tail/sink gates (near the NB level)
*   VREF    wanted output CM (vdd/2, VCM);  VBIAS  nominal CMC level (NB)
*   PH1/PH2 non-overlapping clocks 0/vdd; inverted clocks are made inside.
* Classic SC CMFB: C1 from SP and SN to CMC (always connected); C2 a side sits between VREF and VBIAS
* in PH1 and between SP (SN) and CMC in PH2. Steady state: CMC - VBIAS = CM(SP,SN) - VREF.
* Sign: CM above VREF raises CMC (the loop closes through NMOS tail/sinks, which pull the CM down).
* No static current: VDD/VSS feed only the two clock inverters and the switch bodies.
* Frozen in PH1 (PH1=vdd, PH2=0): only C1 couples SP/SN to CMC; C2 holds VREF-VBIAS.
* A DC current into CMC (gate leakage of the driven NMOS) makes a CM offset I/(2*C2*f) and a
* sawtooth of about I*T/(2*(C1+C2)) peak-to-peak (step down at each PH2 start).
* Frozen (op/AC/noise) benches: CMC then has no charge path but the gate current and the off switch XS4;
* a keeper must carry the refresh's DC conductance, G = 2*C2*f_CH = 4.86 nS from
* (CM(SP,SN) - VREF) - (CMC - VBIAS) into CMC; a 5e-15 S keeper lets the gate current latch the CM at vdd.
* Capacitor bottom plates (MINUS) are on the CMC/VBIAS side, so their parasitic adds to the
* large gate capacitance on CMC instead of loading SP/SN.

.subckt sc_cmfb VDD VSS SP SN CMC VREF VBIAS PH1 PH2

* --- inverted clocks (dynamic current only)
XI1N PH1B PH1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u   $ minimum-ish inverter: drives 4 switch gates (< 2 fF), edges ~100 ps
XI1P PH1B PH1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u   $ PMOS 2x for symmetric edges
XI2N PH2B PH2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u   $ as above
XI2P PH2B PH2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u   $ as above

* --- sense capacitors C1 (always connected)
XC1P SP CMC cap_cmim w=13u l=13u   $ C1 = 254 fF (top of the 100-250 fF range): CM sawtooth from the tail gate current = I_g*T/(2*(C1+C2)); 2*C1 = 0.5 pF vs ~0.8 pF tail gate gives a CMC/CM coupling of ~0.4 (fast CM loop)
XC1N SN CMC cap_cmim w=13u l=13u   $ as XC1P

* --- refresh capacitors C2 = C1/2 (error shrinks by C1/(C1+C2) = 0.68 a period: tau ~ 2.6 periods).
*     C2 is C1/2, not C1/4: the loaded NMOS gate on CMC draws DC gate (tunnelling) current I_g
*     (40-unit tail: ~45 pA tt, ~130 pA ff/70C) that only the C2 refresh can supply, at the price of a CM
*     offset I_g/(2*C2*f_CH): 9 mV tt, 24 mV ff with 122 fF (52 mV / 87 mV at ff with C1/4 sizes).
XC2P TP BP cap_cmim w=9u l=9u      $ C2 = 122 fF: CM offset from I_g <= ~25 mV at ff; O1 load in PH2 C1+C2 = 0.38 pF a side
XC2N TN BN cap_cmim w=9u l=9u      $ as XC2P

* --- PH1: C2 top to VREF (transmission gates, node near vdd/2)
XS1PN VREF PH1  TP VSS sg13_lv_nmos w=0.15u l=0.13u   $ minimum switch: C2 needs only R_on << 25 us / 122 fF = 200 MOhm; least injection
XS1PP VREF PH1B TP VDD sg13_lv_pmos w=0.15u l=0.13u   $ PMOS half of the TG (mid-supply node at ss 1.08 V)
XS1NN VREF PH1  TN VSS sg13_lv_nmos w=0.15u l=0.13u   $ as XS1PN
XS1NP VREF PH1B TN VDD sg13_lv_pmos w=0.15u l=0.13u   $ as XS1PP
* --- PH1: C2 bottom to VBIAS (NMOS only: node at NB level, 0.22 V ff to 0.34 V ss in the bench, VGS >= 0.74 V at every corner)
XS2P  VBIAS PH1 BP VSS sg13_lv_nmos w=0.15u l=0.13u   $ minimum NMOS switch, R_on < 100 kOhm at ss (tables L=0.13)
XS2N  VBIAS PH1 BN VSS sg13_lv_nmos w=0.15u l=0.13u   $ as XS2P

* --- PH2: C2 top to SP/SN (transmission gates)
XS3PN SP PH2  TP VSS sg13_lv_nmos w=0.15u l=0.13u   $ minimum TG, as XS1PN
XS3PP SP PH2B TP VDD sg13_lv_pmos w=0.15u l=0.13u   $ as XS1PP
XS3NN SN PH2  TN VSS sg13_lv_nmos w=0.15u l=0.13u   $ as XS1PN
XS3NP SN PH2B TN VDD sg13_lv_pmos w=0.15u l=0.13u   $ as XS1PP
* --- PH2: C2 bottom to CMC (NMOS only, as XS2P)
XS4P  CMC PH2 BP VSS sg13_lv_nmos w=0.15u l=0.13u   $ minimum NMOS switch: smallest injection onto CMC
XS4N  CMC PH2 BN VSS sg13_lv_nmos w=0.15u l=0.13u   $ as XS4P

.ends sc_cmfb
