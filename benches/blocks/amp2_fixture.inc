* ======================================================================================================================
* amp2_fixture.inc: amp2 block-bench fixture
* ======================================================================================================================
* amp2 block-bench fixture, shared by amp2_ac.sp, amp2_noise.sp and amp2_offset.sp through the corner files
* amp2_{tt,ss,ff}.cir (nominal models) and amp2_mm_{tt,ss,ff}.cir (the kit's MOS mismatch models).
* Paths are relative to this file (ngspice looks beside the including file first).
* - Bias: ideal 100 nA into one NMOS unit (NB) and out of one PMOS unit (PB), from their own supply VDDB,
*   so that I(VDDA) is amp2's current alone.
* - DC-only unity feedback: the output difference through a 1e-10 Hz low-pass back to the inputs sets the
*   operating point with zero output offset (plus VSET, used to hold the output at full swing); above 1 mHz
*   the loop is open and VID drives INP-INN (ac 1), or is the noise input.
* - Output common mode: an ideal unity-gain CMFB, CMC = NB + (OUTP+OUTN)/2 - vsup/2 (bench only), closed at
*   DC only through the same kind of low-pass; VCMC (ac) then drives CMC alone, for the CM loop gain.
* - Load: 2.3 pF a side to VSS (2 pF C_L plus the CMFB's sense and refresh capacitors).
.include ../../ip/amp2.spice
VDDB vddb 0 {vsup}
VDDA vdda 0 {vsup}
IN vddb nb 100n
XMN nb nb 0 0 sg13_lv_nmos w=0.5u l=8u
IP pb 0 100n
XMP pb pb vddb vddb sg13_lv_pmos w=1.5u l=8u
VCM vcm 0 {vsup/2}
VSET vset 0 dc 0
EOD od 0 outp outn 1
RLP od odlp 1
CLP odlp 0 1e9
EIP ip0 vcm odlp vset -0.5
EIN in0 vcm odlp vset 0.5
VID vd 0 dc 0 ac 1
EAP inp ip0 vd 0 0.5
EAN inn in0 vd 0 -0.5
BCM cmc0 0 V = v(nb) + (v(outp)+v(outn))/2 - v(vcm)
RCM cmc0 cmcl 1
CCM cmcl 0 1e9
VCMC cmc cmcl dc 0 ac 0
X1 vdda 0 inp inn outp outn cmc nb pb 0 amp2  $ PD low
CLP1 outp 0 2.3p
CLN1 outn 0 2.3p
