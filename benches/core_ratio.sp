* ======================================================================================================================
* core_ratio.sp: C_S/C_F of the drawn core alone
* ======================================================================================================================
* kedra core_ratio bench: C_S/C_F of the core alone (the drawn core after extraction), in chopper phase 1.
* PH1 = vdd (CH1: INP -> XP -> C_S -> GNP; CH3: FBN -> YP -> C_F -> GNP), PH2 = RRLP = PRE = 0. GNP's AC response at
* 1 kHz to the input (INP-INN) over its response to the feedback (FBN-FBP in phase 1's sign) is C_S/C_F: both divide
* by the same node capacitance, so the pair's gate and the wiring on GNP cancel out. O1P/O1N are held at vdd/2.
* Figure: cs_cf_ratio.
VDD vdd 0 {vdd}
VCM cm 0 {vdd/2}
VINP inp cm DC 0 AC 0
VINN inn cm DC 0 AC 0
VFBP fbp cm DC 0 AC 0
VFBN fbn cm DC 0 AC 0
VO1P o1p 0 {vdd/2}
VO1N o1n 0 {vdd/2}
VPH1 ph1 0 {vdd}
VPH2 ph2 0 0
VRRLP rrlp 0 0
VPRE pre 0 0
VVGN vgn 0 0.45
VVBP vbp 0 {vdd-0.45}
VPBT pbt 0 {vdd-0.5}
VCMC1 cmc1 0 0.3
* the RRL OTA's outputs at their centres, through 1 Mohm (an OTA's output resistance). With 1e9 ohm the RRL switch
* chains (RGN*, RGP*, open at both ends) float, and what couples into them reaches GN: 101.5 at ss_1v08_0c against
* 100.3 here, a bench effect (kedra drives RRP..RPN from the RRL OTA)
RRRP rrp vgn 1e6
RRRN rrn vgn 1e6
RRPP rpp vbp 1e6
RRPN rpn vbp 1e6
* DC paths for the floating gate nodes. 1e10 ohm (1e12 leaves ngspice's op to its transient fallback) loads GN by
* about 0.05 % at 1 kHz, and the ratio not at all: both drives see the same node admittance.
RGNP gnp vgn 1e10
RGNN gnn vgn 1e10
RGPP gpp vbp 1e10
RGPN gpn vbp 1e10
* BST low (the boost's gates open, C_B on a floating node), its drive and C_D's plates at vdd/2
XDUT vdd 0 inp inn fbp fbn o1p o1n a2p a2n rrp rrn rpp rpn vbp vgn pbt cmc1 ph1 ph2 rrlp pre gnp gnn gpp gpn
+ 0 cm cm cm cm kedra_core
.control
set num_threads=1
op
echo "op_gnp = $&v(gnp)"
echo "op_a2n = $&v(a2n)"
* input drive, differential
alter @vinp[acmag] = 0.5
alter @vinn[acmag] = -0.5
ac lin 1 1k 1k
let gin = real(v(gnp))
alter @vinp[acmag] = 0
alter @vinn[acmag] = 0
* feedback drive: FBN - FBP (FBN reaches GNP through C_F in phase 1)
alter @vfbn[acmag] = 0.5
alter @vfbp[acmag] = -0.5
ac lin 1 1k 1k
let gfb = real(v(gnp))
let ratio = ac1.gin/gfb
echo "gnp_in = $&ac1.gin"
echo "gnp_fb = $&gfb"
echo "cs_cf_ratio = $&ratio"
.endc
.end
