* ======================================================================================================================
* sc_cmfb.spice: switched-capacitor common-mode feedback, used twice in kedra
* ======================================================================================================================
.subckt sc_cmfb VDD VSS SP SN CMC VREF VBIAS PH1 PH2

* ---- inverted clocks (dynamic current only) --------------------------------------------------------------------------
XI1N PH1B PH1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ minimum-ish inverter: drives 4 switch gates (< 2 fF), edges ~100 ps
XI1P PH1B PH1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ PMOS 2x for symmetric edges
XI2N PH2B PH2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ as above
XI2P PH2B PH2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ as above

* ---- sense capacitors C1 (always connected) --------------------------------------------------------------------------
XC1P SP CMC cap_cmim w=13u l=13u  $ C1 = 254 fF (top of the 100-250 fF range): CM sawtooth from the tail gate current = I_g*T/(2*(C1+C2)); 2*C1 = 0.5 pF vs ~0.8 pF tail gate gives a CMC/CM coupling of ~0.4 (fast CM loop)
XC1N SN CMC cap_cmim w=13u l=13u  $ as XC1P

* ---- refresh capacitors C2 = C1/2 ------------------------------------------------------------------------------------
* The error shrinks by C1/(C1+C2) = 0.68 a period: tau ~ 2.6 periods. C2 is C1/2, not C1/4: the loaded NMOS gate on
* CMC draws DC gate (tunnelling) current I_g that only the C2 refresh can supply (one transfer a period, G = C2*f_CH =
* 4.88 nS), at the price of a CM offset I_g/(C2*f_CH): 9 mV tt, 24 mV ff with 122 fF for the first cut's 40-unit tail
* (~45 pA tt, ~130 pA ff/70C; 52 mV / 87 mV at ff with C1/4 sizes); the 72-unit tail draws about 1.8 times that.
XC2P TP BP cap_cmim w=9u l=9u  $ C2 = 122 fF: CM offset from I_g <= ~25 mV at ff; O1 load in PH2 C1+C2 = 0.38 pF a side
XC2N TN BN cap_cmim w=9u l=9u  $ as XC2P

* ---- PH1: C2 top to VREF (transmission gates, node near vdd/2) -------------------------------------------------------
XS1PN VREF PH1  TP VSS sg13_lv_nmos w=0.15u l=0.13u  $ minimum switch: C2 needs only R_on << 25 us / 122 fF = 200 MOhm; least injection
XS1PP VREF PH1B TP VDD sg13_lv_pmos w=0.15u l=0.13u  $ PMOS half of the TG (mid-supply node at ss 1.08 V)
XS1NN VREF PH1  TN VSS sg13_lv_nmos w=0.15u l=0.13u  $ as XS1PN
XS1NP VREF PH1B TN VDD sg13_lv_pmos w=0.15u l=0.13u  $ as XS1PP
* ---- PH1: C2 bottom to VBIAS -----------------------------------------------------------------------------------------
* NMOS only: node at NB level, 0.22 V ff to 0.34 V ss in the bench, VGS >= 0.74 V at every corner.
XS2P VBIAS PH1 BP VSS sg13_lv_nmos w=0.15u l=0.13u  $ minimum NMOS switch, R_on < 100 kOhm at ss (tables L=0.13)
XS2N VBIAS PH1 BN VSS sg13_lv_nmos w=0.15u l=0.13u  $ as XS2P

* ---- PH2: C2 top to SP/SN (transmission gates) -----------------------------------------------------------------------
XS3PN SP PH2  TP VSS sg13_lv_nmos w=0.15u l=0.13u  $ minimum TG, as XS1PN
XS3PP SP PH2B TP VDD sg13_lv_pmos w=0.15u l=0.13u  $ as XS1PP
XS3NN SN PH2  TN VSS sg13_lv_nmos w=0.15u l=0.13u  $ as XS1PN
XS3NP SN PH2B TN VDD sg13_lv_pmos w=0.15u l=0.13u  $ as XS1PP
* ---- PH2: C2 bottom to CMC (NMOS only, as XS2P) ----------------------------------------------------------------------
XS4P CMC PH2 BP VSS sg13_lv_nmos w=0.15u l=0.13u  $ minimum NMOS switch: smallest injection onto CMC
XS4N CMC PH2 BN VSS sg13_lv_nmos w=0.15u l=0.13u  $ as XS4P

.ends sc_cmfb
