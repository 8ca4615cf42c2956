* ======================================================================================================================
* rrl_ota_start.sp: rrl_ota's two common-mode loops from forced starts (outside CI)
* ======================================================================================================================
* A block bench in signoff's form (the corner's models and the cells come from signoff; run it with
* benches/run_outside.sh rrl_ota_start CORNER, schematic). rrl_ota with the real bias block (200 nA into IBIAS, PRE
* and PD low), its inputs at vdd/2 +- 1 mV (a stage-1 output with the RRL's residue), PH1 and PH2 at 40 kHz from
* t = 0, 40 periods. Each run starts from an operating point with some of the two loops' nodes forced, each through a
* switch that opens at 1 us:
*   1 none     nothing forced
*   2 gstuck   the G loop's latch: DRG at vdd, SRCG at VSS, OUTP and OUTN at VSS
*   3 gouthi   OUTP and OUTN at vdd, DRG at VSS (the overshoot that led into the latch)
*   4 goutlo   OUTP and OUTN at VSS (where a held reset can leave them)
*   5 gdrghi   DRG at vdd
*   6 bstuck   the same state forced on the B loop: DRT at vdd, SRCP at VSS, OPP and OPN at VSS
*   7 bouthi   OPP and OPN at vdd, DRT at VSS
*   8 boutlo   OPP and OPN at VSS
*   9 both     2 and 6 at once
* benches/measure/rrl_start.py prints, for each start, the first period from which the common mode of the OUT pair
* stays within 50 mV of VGN (g_settle_NAME) and that of the OP pair within 50 mV of VBP (b_settle_NAME), 41 for a
* pair still out in period 40; and start 1's operating point: the loops' branch currents in nA, and SRCG, DRG, EG,
* SRCP and DRT in mV.
.csparam vdd={vdd}
VDD  vdd   0 DC {vdd}
IIB  vdd   ibias 200n
VPRE pre   0 0
VPD  pd    0 0
XB   vdd 0 ibias pre nb pb pbt vbp vgn vcm pd bias
VIP  o1p   0 {vdd/2+1m}
VIN  o1n   0 {vdd/2-1m}
XR   vdd 0 o1p o1n outp outn vgn opp opn vbp ph1 ph2 nb pb rrl_ota
* PH1 high from t = 0 (the operating point has the choppers closed), dead times of 195 and 90 ns; PWL, not PULSE
* (doc/failures/pulse-breakpoints.md)
VPH1 ph1   0 PWL(0 {vdd} 12.4u {vdd} 12.405u 0 24.995u 0 25u {vdd}) r=0
VPH2 ph2   0 PWL(0 0 12.6u 0 12.605u {vdd} 24.9u {vdd} 24.905u 0 25u 0) r=0
* forcing: en_X closes node X's switch until 1 us; f_X is its level as a share of vdd (set per start by .control)
.param en_drg=0 f_drg=0 en_srcg=0 f_srcg=0 en_out=0 f_out=0 en_drt=0 f_drt=0 en_srcp=0 f_srcp=0 en_op=0 f_op=0
.model swf sw vt=0.5 vh=0.1 ron=1k roff=1e15
VCDRG  cdrg  0 PWL(0 {en_drg}  1u {en_drg}  1.01u 0)
VCSRCG csrcg 0 PWL(0 {en_srcg} 1u {en_srcg} 1.01u 0)
VCOUT  cout  0 PWL(0 {en_out}  1u {en_out}  1.01u 0)
VCDRT  cdrt  0 PWL(0 {en_drt}  1u {en_drt}  1.01u 0)
VCSRCP csrcp 0 PWL(0 {en_srcp} 1u {en_srcp} 1.01u 0)
VCOP   cop   0 PWL(0 {en_op}   1u {en_op}   1.01u 0)
VFDRG  fdrg  0 {f_drg*vdd}
VFSRCG fsrcg 0 {f_srcg*vdd}
VFOUT  fout  0 {f_out*vdd}
VFDRT  fdrt  0 {f_drt*vdd}
VFSRCP fsrcp 0 {f_srcp*vdd}
VFOP   fop   0 {f_op*vdd}
SDRG  xr.drg  fdrg  cdrg  0 swf
SSRCG xr.srcg fsrcg csrcg 0 swf
SOUTP outp    fout  cout  0 swf
SOUTN outn    fout  cout  0 swf
SDRT  xr.drt  fdrt  cdrt  0 swf
SSRCP xr.srcp fsrcp csrcp 0 swf
SOPP  opp     fop   cop   0 swf
SOPN  opn     fop   cop   0 swf
.options method=gear reltol=1e-4
.control
set num_threads=1
* start 1's operating point: the loops' branch currents (feeds, shunts, one half of each replica, one G load), in nA,
* and the loops' inner nodes, in mV
op
let ib = @n.xr.xfg.nsg13_lv_pmos[ids]*1e9
echo "i_feed_g_na = $&ib"
let ib = @n.xr.xsg2.nsg13_lv_nmos[ids]*1e9
echo "i_shunt_g_na = $&ib"
let ib = @n.xr.xrg1.nsg13_lv_pmos[ids]*1e9
echo "i_replica_g_na = $&ib"
let ib = @n.xr.xlg1.nsg13_lv_pmos[ids]*1e9
echo "i_load_g_na = $&ib"
let ib = @n.xr.xfp.nsg13_lv_pmos[ids]*1e9
echo "i_feed_b_na = $&ib"
let ib = @n.xr.xsp2.nsg13_lv_nmos[ids]*1e9
echo "i_shunt_b_na = $&ib"
let ib = @n.xr.xrb1.nsg13_lv_pmos[ids]*1e9
echo "i_replica_b_na = $&ib"
foreach nd srcg drg eg srcp drt
  let vb = v(xr.{$nd})*1e3
  echo "v_{$nd}_mv = $&vb"
end
* each start: per node, 9 = not forced, else its level as a share of vdd (starts 1 to 9 as above); the loop's
* vectors live in the const plot, which every plot sees
setplot const
compose s_drg  values 9 1 0 9 1 9 9 9 1
compose s_srcg values 9 0 9 9 9 9 9 9 0
compose s_out  values 9 0 1 0 9 9 9 9 0
compose s_drt  values 9 9 9 9 9 1 0 9 1
compose s_srcp values 9 9 9 9 9 0 9 9 0
compose s_op   values 9 9 9 9 9 0 1 0 0
set wr_singlescale
set wr_vecnames
let k = 0
dowhile k < 9
  foreach nd drg srcg out drt srcp op
    let x = s_{$nd}[k]
    if x > 1
      alterparam en_{$nd}=0
      alterparam f_{$nd}=0
    else
      alterparam en_{$nd}=1
      alterparam f_{$nd}=$&x
    end
  end
  reset
  save v(outp) v(outn) v(opp) v(opn) v(vgn) v(vbp)
  tran 50n 1m 0 0.5u
  let n = k + 1
  wrdata start_{$&n}.txt v(outp) v(outn) v(opp) v(opn) v(vgn) v(vbp)
  setplot const
  let k = k + 1
end
.endc
.end
