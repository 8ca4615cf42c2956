* ======================================================================================================================
* kedra.spice: the whole amplifier, built from the five leaf cells
* ======================================================================================================================
.subckt kedra_open VDD VSS INP INN FBP FBN OUTP OUTN IBIAS PH1 PH2 RRLP PRE O1P O1N GNP GNN GPP GPN
+ RRP RRN RPP RPN CMC1 CMC2 VCM NB VBP VGN BST BOP BON DP DN PD
XBIAS VDD VSS IBIAS PRE NB PB PBT VBP VGN VCM bias
XCORE VDD VSS INP INN FBP FBN O1P O1N A2P A2N RRP RRN RPP RPN VBP VGN PBT CMC1 PH1 PH2 RRLP PRE GNP GNN GPP GPN
+     BST BOP BON DP DN kedra_core  $ C_D's plates DP, DN: the servo's chopped drive (step 5)
XRRL  VDD VSS O1P O1N RRP RRN VGN RPP RPN VBP PH1 PH2 NB PB rrl_ota
XAMP2 VDD VSS A2Q A2N OUTP OUTN CMC2 NB PB amp2
VA2   A2Q A2P DC 0 AC 0  $ 0 V: the noise bench's reference for amp2's own input noise (benches/noise.sp)
.ends kedra_open

.subckt kedra VDD VSS INP INN OUTP OUTN IBIAS PH1 PH2 RRLP PRE FS BST PD
* FS (fast settle) raises the servo's corner (ip/dsl.spice); PD (power-down) turns every current off (step 5)
XOPEN  VDD VSS INP INN OUTP OUTN OUTP OUTN IBIAS PH1 PH2 RRLP PRE O1P O1N GNP GNN GPP GPN
+      RRP RRN RPP RPN CMC1 CMC2 VCM NB VBP VGN BST OUTP OUTN DP DN PD kedra_open  $ the boost driven by the output;
*                                                                   C_D's plates DP/DN driven by the servo
XDSL   VDD VSS OUTP OUTN DP DN PH1 PH2 RRLP FS NB VCM dsl  $ the electrode-offset servo (ip/dsl.spice), FS its fast settle
XCMFB1 VDD VSS O1P  O1N  CMC1 VCM NB PH1 PH2 sc_cmfb  $ stage-1 output CM to VCM through the NMOS tail
XCMFB2 VDD VSS OUTP OUTN CMC2 VCM NB PH1 PH2 sc_cmfb  $ amp2 output CM to VCM through amp2's NMOS sinks
.ends kedra
