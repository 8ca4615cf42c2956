* ======================================================================================================================
* rrl_ota_offset.sp: rrl_ota gain, offset and current
* ======================================================================================================================
* rrl_ota_offset: block bench for rrl_ota (architecture DR5, step-2 revision), tt_1v20_27c
* Run from the project's root: ngspice -b benches/blocks/rrl_ota_offset.sp
*   Models come from $PDK_ROOT (ngspice expands it in .lib) and the PSP OSDI module is loaded by pre_osdi,
*   so no start-up file and no absolute path are needed.
* Other corners: swap the three .lib lines (mos_ss/res_wcs/cap_wcs, mos_ff/res_bcs/cap_bcs) and the four
* corner .param lines below (temp, vdd, vgn_v, vbp_v); nothing else changes. Values used for the figures in
* ip/rrl_ota.spice: tt 27 C 1.2 V VGN 0.40 VBP 0.75; ss 0 C 1.08 V VGN 0.51 VBP 0.53 (and the extremes
* VGN 0.60 VBP 0.45); ff 70 C 1.32 V VGN 0.27 VBP 0.87 (and VGN 0.20 VBP 0.95).
*
* Stimulus: input CM vdd/2, PH1/PH2 at 40 kHz (T = 25 us, 5 ns edges, about 200 ns dead time, PH1 high in the
* first half), NB/PB from ideal 100 nA into diode-connected units (on their own supply, so idd is the cell's),
* VGN/VBP ideal. 10 periods after the op; samples at T/4 and 3T/4 of periods 5 to 8.
*  run 1 (gain): 10 mV DC differential in. a_rrl = pulse-pair average of OUTP-OUTN / 10 mV (a_rrl_p: OPP-OPN).
*        settle_us (settle_p_us): time after the PH2 edge of period 8 until OUTP-OUTN (OPP-OPN) stays within
*        1 % of its value at 3T/4 (the chopper swap seen by a DC input).
*        At T/4 of period 10 a 35 fF capacitor per output, held at the reference before (the worst case: the whole
*        output differential is shared), is connected for 24.4 ns (the RRL pulse): share_pct = how much of the
*        differential output it took (brief: < 1 %).
*  run 2 (offset, DR5): zero input, a 5 mV offset in series with INP inside the input chopper, applied as its
*        exact equivalent from outside: +5 mV in PH1 and -5 mV in PH2 (edges in the dead time).
*        off_pair_uv = |pulse-pair average of OUTP-OUTN| / a_rrl (input-referred, uV); off_raw_uv = |half
*        difference of the two samples| / a_rrl (the offset in each sample); _p: the same for OPP/OPN.
*        step_settle_us (_p): time after the PH2 edge of period 8 until the output stays within 1 % of the step
*        that the 5 mV offset makes at the swap (2*a_rrl*5 mV), measured from its value at 3T/4.
*  cm_err_mv / cm_err_p_mv: worst |pulse-pair average output CM - VGN (VBP)| over both runs, mV.
*  idd_ua: mean current from the cell's VDD over periods 5 to 8 of run 2 (clock inverters included).
*  hr_min_mv: least V_DS - V_DSsat (PSP vdss) at T/4 of period 8 of run 2 over the devices that must be
*        saturated (tail, pair, current sources, copies, feeds, shunts, CM sense and replicas, mirror outputs of the
*        B loop); hr_dev lists each. The diodes and the G-loop mirror (matched V_DS by design) are printed apart.

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ip/rrl_ota.spice

* ---- corner parameters (tt_1v20_27c)
.option temp=27
.param vdd=1.2
.param vgn_v=0.40
.param vbp_v=0.75
* ---- stimulus parameters
.param vid=0 vos=0 tsh=1

.option method=gear reltol=1e-4

vdd  vdd  0 {vdd}
vddb vddb 0 {vdd}
* bias: NMOS unit diode with 100 nA in, PMOS unit diode with 100 nA out
inb  vddb nb 100n
xnb  nb nb 0 0 sg13_lv_nmos w=0.5u l=8u
ipb  pb 0 100n
xpb  pb pb vddb vddb sg13_lv_pmos w=1.5u l=8u
vgn  vgn 0 {vgn_v}
vbp  vbp 0 {vbp_v}
* clocks: PH1 high from t=0 (so the op has the choppers closed) to 12.4 us, then 25.11-37.4 us, ...;
* PH2 high 12.605-24.905 us, ...; period 25 us, 195 ns between one edge's end and the next edge's start
* PWL repeated, not PULSE: ngspice 45 drops PULSE breakpoints (doc/failures/pulse-breakpoints.md)
vph1 ph1 0 pwl(0 {vdd} 12.4u {vdd} 12.405u 0 25.105u 0 25.11u {vdd} 37.4u {vdd}) r=12.4u
vph2 ph2 0 pwl(0 0 12.6u 0 12.605u {vdd} 24.905u {vdd} 24.91u 0 37.6u 0) r=12.6u
* input: CM vdd/2, vid DC differential, vos chopped offset equivalent in series with INP (edges in the dead time)
vcm  cm 0 {vdd/2}
vip  inpa cm {vid/2}
vos  inp inpa pwl(0 {vos} 12.5u {vos} 12.505u {-vos} 25u {-vos} 25.005u {vos} 37.5u {vos}) r=12.5u
vin  inn cm {-vid/2}

x1 vdd 0 inp inn outp outn vgn opp opn vbp ph1 ph2 nb pb rrl_ota

* ---- charge-share check (run 1 only): 35 fF per output, held at the reference, then connected for 24.4 ns
.model swm sw vt=0.5 vh=0.05 ron=1k roff=1e15
vshr shr 0 pulse(1 0 {tsh-1u} 5n 5n 1 1)
vsh  sh  0 pulse(0 1 {tsh} 2n 2n 22.4n 1)
s1 outp sgp sh 0 swm
s2 outn sgn sh 0 swm
s3 opp  sbp sh 0 swm
s4 opn  sbn sh 0 swm
s5 sgp vgn shr 0 swm
s6 sgn vgn shr 0 swm
s7 sbp vbp shr 0 swm
s8 sbn vbp shr 0 swm
csgp sgp 0 35f
csgn sgn 0 35f
csbp sbp 0 35f
csbn sbn 0 35f

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
set num_threads=1
save v(outp) v(outn) v(opp) v(opn) v(vgn) v(vbp) i(vdd)

* ===== run 1: gain, settling after the swap, then the charge share at period 10, T/4
alterparam vid=10m
alterparam vos=0
alterparam tsh=231.25u
reset
tran 20n 232u 0 100n
let cmg = 0
let cmb = 0
meas tran vgnm avg v(vgn) from=0 to=225u
meas tran vbpm avg v(vbp) from=0 to=225u
let tper = 25u
let sg = 0
let sb = 0
let k = 5
while k < 9
  let t1 = k*tper + 6.25u
  let t2 = k*tper + 18.75u
  meas tran gp1 find v(outp) at=$&t1
  meas tran gn1 find v(outn) at=$&t1
  meas tran bp1 find v(opp) at=$&t1
  meas tran bn1 find v(opn) at=$&t1
  meas tran gp2 find v(outp) at=$&t2
  meas tran gn2 find v(outn) at=$&t2
  meas tran bp2 find v(opp) at=$&t2
  meas tran bn2 find v(opn) at=$&t2
  let sg = sg + (gp1 - gn1 + gp2 - gn2)/2
  let sb = sb + (bp1 - bn1 + bp2 - bn2)/2
  let c1 = abs((gp1 + gn1 + gp2 + gn2)/4 - vgnm)
  let c2 = abs((bp1 + bn1 + bp2 + bn2)/4 - vbpm)
  if c1 > cmg
    let cmg = c1
  end
  if c2 > cmb
    let cmb = c2
  end
  let k = k + 1
end
let a_rrl = sg/4/10m
let a_rrl_p = sb/4/10m
* settling after the PH2 edge of period 8 (8T + 12.6 us): last 50 ns sample outside 1 % of the 3T/4 value
let vdg = v(outp) - v(outn)
let vdb = v(opp) - v(opn)
meas tran gfin find vdg at=218.75u
meas tran bfin find vdb at=218.75u
let settle_us = 0
let settle_p_us = 0
let t = 212.6u
while t < 218.75u
  meas tran gx find vdg at=$&t
  meas tran bx find vdb at=$&t
  if abs(gx - gfin) > 0.01*abs(gfin)
    let settle_us = 1e6*(t - 212.6u)
  end
  if abs(bx - bfin) > 0.01*abs(bfin)
    let settle_p_us = 1e6*(t - 212.6u)
  end
  let t = t + 50n
end
* charge share: differential output just before and right after the 24.4 ns connection
meas tran gpb find v(outp) at=231.24u
meas tran gnb find v(outn) at=231.24u
meas tran gpa find v(outp) at=231.285u
meas tran gna find v(outn) at=231.285u
meas tran bpb find v(opp) at=231.24u
meas tran bnb find v(opn) at=231.24u
meas tran bpa find v(opp) at=231.285u
meas tran bna find v(opn) at=231.285u
let share_pct = 100*abs(((gpb - gnb) - (gpa - gna))/(gpb - gnb))
let share_p_pct = 100*abs(((bpb - bnb) - (bpa - bna))/(bpb - bnb))
* keep run-1 results as variables (a new tran makes a new current plot)
set s_a = $&a_rrl
set s_ap = $&a_rrl_p
set s_sh = $&share_pct
set s_shp = $&share_p_pct
set s_cmg = $&cmg
set s_cmb = $&cmb
set s_st = $&settle_us
set s_stp = $&settle_p_us

* ===== run 2: zero input, 5 mV offset inside the input chopper; headroom from the same run
alterparam vid=0
alterparam vos=5m
alterparam tsh=1
reset
save v(outp) v(outn) v(opp) v(opn) v(vgn) v(vbp) i(vdd)
save @n.x1.xmt.nsg13_lv_nmos[vds] @n.x1.xmt.nsg13_lv_nmos[vdss]
save @n.x1.xmp.nsg13_lv_nmos[vds] @n.x1.xmp.nsg13_lv_nmos[vdss]
save @n.x1.xmn.nsg13_lv_nmos[vds] @n.x1.xmn.nsg13_lv_nmos[vdss]
save @n.x1.xsx5.nsg13_lv_pmos[vds] @n.x1.xsx5.nsg13_lv_pmos[vdss]
save @n.x1.xsy5.nsg13_lv_pmos[vds] @n.x1.xsy5.nsg13_lv_pmos[vdss]
save @n.x1.xgc1.nsg13_lv_pmos[vds] @n.x1.xgc1.nsg13_lv_pmos[vdss]
save @n.x1.xgc2.nsg13_lv_pmos[vds] @n.x1.xgc2.nsg13_lv_pmos[vdss]
save @n.x1.xkx.nsg13_lv_nmos[vds] @n.x1.xkx.nsg13_lv_nmos[vdss]
save @n.x1.xky.nsg13_lv_nmos[vds] @n.x1.xky.nsg13_lv_nmos[vdss]
save @n.x1.xfp.nsg13_lv_pmos[vds] @n.x1.xfp.nsg13_lv_pmos[vdss]
save @n.x1.xfg.nsg13_lv_pmos[vds] @n.x1.xfg.nsg13_lv_pmos[vdss]
save @n.x1.xcb1.nsg13_lv_pmos[vds] @n.x1.xcb1.nsg13_lv_pmos[vdss]
save @n.x1.xcb2.nsg13_lv_pmos[vds] @n.x1.xcb2.nsg13_lv_pmos[vdss]
save @n.x1.xrb1.nsg13_lv_pmos[vds] @n.x1.xrb1.nsg13_lv_pmos[vdss]
save @n.x1.xrb2.nsg13_lv_pmos[vds] @n.x1.xrb2.nsg13_lv_pmos[vdss]
save @n.x1.xdb1.nsg13_lv_nmos[vds] @n.x1.xdb1.nsg13_lv_nmos[vdss]
save @n.x1.xdbt.nsg13_lv_nmos[vds] @n.x1.xdbt.nsg13_lv_nmos[vdss]
save @n.x1.xebt.nsg13_lv_nmos[vds] @n.x1.xebt.nsg13_lv_nmos[vdss]
save @n.x1.xsp1.nsg13_lv_nmos[vds] @n.x1.xsp1.nsg13_lv_nmos[vdss]
save @n.x1.xcg1.nsg13_lv_pmos[vds] @n.x1.xcg1.nsg13_lv_pmos[vdss]
save @n.x1.xcg2.nsg13_lv_pmos[vds] @n.x1.xcg2.nsg13_lv_pmos[vdss]
save @n.x1.xrg1.nsg13_lv_pmos[vds] @n.x1.xrg1.nsg13_lv_pmos[vdss]
save @n.x1.xrg2.nsg13_lv_pmos[vds] @n.x1.xrg2.nsg13_lv_pmos[vdss]
save @n.x1.xsg1.nsg13_lv_nmos[vds] @n.x1.xsg1.nsg13_lv_nmos[vdss]
save @n.x1.xlb1.nsg13_lv_pmos[vds] @n.x1.xlb1.nsg13_lv_pmos[vdss]
save @n.x1.xlb2.nsg13_lv_pmos[vds] @n.x1.xlb2.nsg13_lv_pmos[vdss]
save @n.x1.xlg1.nsg13_lv_pmos[vds] @n.x1.xlg1.nsg13_lv_pmos[vdss]
save @n.x1.xlg2.nsg13_lv_pmos[vds] @n.x1.xlg2.nsg13_lv_pmos[vdss]
save @n.x1.xqx.nsg13_lv_nmos[vds] @n.x1.xqx.nsg13_lv_nmos[vdss]
save @n.x1.xqy.nsg13_lv_nmos[vds] @n.x1.xqy.nsg13_lv_nmos[vdss]
save @n.x1.xeb1.nsg13_lv_nmos[vds] @n.x1.xeb1.nsg13_lv_nmos[vdss]
save @n.x1.xeg1.nsg13_lv_nmos[vds] @n.x1.xeg1.nsg13_lv_nmos[vdss]
save @n.x1.xdg1.nsg13_lv_nmos[vds] @n.x1.xdg1.nsg13_lv_nmos[vdss]
tran 20n 225u 0 100n
let a_rrl = $s_a
let a_rrl_p = $s_ap
let share_pct = $s_sh
let share_p_pct = $s_shp
let cmg = 0
let cmb = 0
let settle_us = $s_st
let settle_p_us = $s_stp
meas tran vgnm avg v(vgn) from=0 to=225u
meas tran vbpm avg v(vbp) from=0 to=225u
let tper = 25u
let sg = 0
let sb = 0
let rg = 0
let rb = 0
let k = 5
while k < 9
  let t1 = k*tper + 6.25u
  let t2 = k*tper + 18.75u
  meas tran gp1 find v(outp) at=$&t1
  meas tran gn1 find v(outn) at=$&t1
  meas tran bp1 find v(opp) at=$&t1
  meas tran bn1 find v(opn) at=$&t1
  meas tran gp2 find v(outp) at=$&t2
  meas tran gn2 find v(outn) at=$&t2
  meas tran bp2 find v(opp) at=$&t2
  meas tran bn2 find v(opn) at=$&t2
  let sg = sg + (gp1 - gn1 + gp2 - gn2)/2
  let sb = sb + (bp1 - bn1 + bp2 - bn2)/2
  let rg = rg + (gp1 - gn1 - gp2 + gn2)/2
  let rb = rb + (bp1 - bn1 - bp2 + bn2)/2
  let c1 = abs((gp1 + gn1 + gp2 + gn2)/4 - vgnm)
  let c2 = abs((bp1 + bn1 + bp2 + bn2)/4 - vbpm)
  if c1 > cmg
    let cmg = c1
  end
  if c2 > cmb
    let cmb = c2
  end
  let k = k + 1
end
let off_pair_uv = 1e6*abs(sg/4)/a_rrl
let off_pair_p_uv = 1e6*abs(sb/4)/a_rrl_p
let off_raw_uv = 1e6*abs(rg/4)/a_rrl
let off_raw_p_uv = 1e6*abs(rb/4)/a_rrl_p
* settling of the offset step after the PH2 edge of period 8, 1 % of the step 2*a_rrl*5 mV
let vdg = v(outp) - v(outn)
let vdb = v(opp) - v(opn)
meas tran gfin find vdg at=218.75u
meas tran bfin find vdb at=218.75u
let step_settle_us = 0
let step_settle_p_us = 0
let t = 212.6u
while t < 218.75u
  meas tran gx find vdg at=$&t
  meas tran bx find vdb at=$&t
  if abs(gx - gfin) > 0.01*2*a_rrl*5m
    let step_settle_us = 1e6*(t - 212.6u)
  end
  if abs(bx - bfin) > 0.01*2*a_rrl_p*5m
    let step_settle_p_us = 1e6*(t - 212.6u)
  end
  let t = t + 50n
end
meas tran iavg avg i(vdd) from=125u to=225u
let idd_ua = -1e6*iavg
* CM error at zero input (run 2) and worst of both runs (run 1 carries 10 mV in, about 14 mV differential out:
* the weak-inversion CM sense then reads high by a few tenths of a mV)
let cm_err0_mv = 1e3*cmg
let cm_err0_p_mv = 1e3*cmb
let cm_err_mv = 1e3*max(cmg, $s_cmg)
let cm_err_p_mv = 1e3*max(cmb, $s_cmb)
* headroom at T/4 of period 8
let hr_min_mv = 1e3
meas tran hva find @n.x1.xmt.nsg13_lv_nmos[vds] at=206.25u
meas tran hsa find @n.x1.xmt.nsg13_lv_nmos[vdss] at=206.25u
let h = 1e3*(abs(hva) - abs(hsa))
echo "hr_xmt_mv = $&h"
if h < hr_min_mv
  let hr_min_mv = h
end
meas tran hva find @n.x1.xmp.nsg13_lv_nmos[vds] at=206.25u
meas tran hsa find @n.x1.xmp.nsg13_lv_nmos[vdss] at=206.25u
let h = 1e3*(abs(hva) - abs(hsa))
echo "hr_xmp_mv = $&h"
if h < hr_min_mv
  let hr_min_mv = h
end
meas tran hva find @n.x1.xmn.nsg13_lv_nmos[vds] at=206.25u
meas tran hsa find @n.x1.xmn.nsg13_lv_nmos[vdss] at=206.25u
let h = 1e3*(abs(hva) - abs(hsa))
echo "hr_xmn_mv = $&h"
if h < hr_min_mv
  let hr_min_mv = h
end
meas tran hva find @n.x1.xsx5.nsg13_lv_pmos[vds] at=206.25u
meas tran hsa find @n.x1.xsx5.nsg13_lv_pmos[vdss] at=206.25u
let h = 1e3*(abs(hva) - abs(hsa))
echo "hr_xsx5_mv = $&h"
if h < hr_min_mv
  let hr_min_mv = h
end
meas tran hva find @n.x1.xsy5.nsg13_lv_pmos[vds] at=206.25u
meas tran hsa find @n.x1.xsy5.nsg13_lv_pmos[vdss] at=206.25u
let h = 1e3*(abs(hva) - abs(hsa))
echo "hr_xsy5_mv = $&h"
if h < hr_min_mv
  let hr_min_mv = h
end
meas tran hva find @n.x1.xgc1.nsg13_lv_pmos[vds] at=206.25u
meas tran hsa find @n.x1.xgc1.nsg13_lv_pmos[vdss] at=206.25u
let h = 1e3*(abs(hva) - abs(hsa))
echo "hr_xgc1_mv = $&h"
if h < hr_min_mv
  let hr_min_mv = h
end
meas tran hva find @n.x1.xgc2.nsg13_lv_pmos[vds] at=206.25u
meas tran hsa find @n.x1.xgc2.nsg13_lv_pmos[vdss] at=206.25u
let h = 1e3*(abs(hva) - abs(hsa))
echo "hr_xgc2_mv = $&h"
if h < hr_min_mv
  let hr_min_mv = h
end
meas tran hva find @n.x1.xkx.nsg13_lv_nmos[vds] at=206.25u
meas tran hsa find @n.x1.xkx.nsg13_lv_nmos[vdss] at=206.25u
let h = 1e3*(abs(hva) - abs(hsa))
echo "hr_xkx_mv = $&h"
if h < hr_min_mv
  let hr_min_mv = h
end
meas tran hva find @n.x1.xky.nsg13_lv_nmos[vds] at=206.25u
meas tran hsa find @n.x1.xky.nsg13_lv_nmos[vdss] at=206.25u
let h = 1e3*(abs(hva) - abs(hsa))
echo "hr_xky_mv = $&h"
if h < hr_min_mv
  let hr_min_mv = h
end
meas tran hva find @n.x1.xfp.nsg13_lv_pmos[vds] at=206.25u
meas tran hsa find @n.x1.xfp.nsg13_lv_pmos[vdss] at=206.25u
let h = 1e3*(abs(hva) - abs(hsa))
echo "hr_xfp_mv = $&h"
if h < hr_min_mv
  let hr_min_mv = h
end
meas tran hva find @n.x1.xfg.nsg13_lv_pmos[vds] at=206.25u
meas tran hsa find @n.x1.xfg.nsg13_lv_pmos[vdss] at=206.25u
let h = 1e3*(abs(hva) - abs(hsa))
echo "hr_xfg_mv = $&h"
if h < hr_min_mv
  let hr_min_mv = h
end
meas tran hva find @n.x1.xcb1.nsg13_lv_pmos[vds] at=206.25u
meas tran hsa find @n.x1.xcb1.nsg13_lv_pmos[vdss] at=206.25u
let h = 1e3*(abs(hva) - abs(hsa))
echo "hr_xcb1_mv = $&h"
if h < hr_min_mv
  let hr_min_mv = h
end
meas tran hva find @n.x1.xcb2.nsg13_lv_pmos[vds] at=206.25u
meas tran hsa find @n.x1.xcb2.nsg13_lv_pmos[vdss] at=206.25u
let h = 1e3*(abs(hva) - abs(hsa))
echo "hr_xcb2_mv = $&h"
if h < hr_min_mv
  let hr_min_mv = h
end
meas tran hva find @n.x1.xrb1.nsg13_lv_pmos[vds] at=206.25u
meas tran hsa find @n.x1.xrb1.nsg13_lv_pmos[vdss] at=206.25u
let h = 1e3*(abs(hva) - abs(hsa))
echo "hr_xrb1_mv = $&h"
if h < hr_min_mv
  let hr_min_mv = h
end
meas tran hva find @n.x1.xrb2.nsg13_lv_pmos[vds] at=206.25u
meas tran hsa find @n.x1.xrb2.nsg13_lv_pmos[vdss] at=206.25u
let h = 1e3*(abs(hva) - abs(hsa))
echo "hr_xrb2_mv = $&h"
if h < hr_min_mv
  let hr_min_mv = h
end
meas tran hva find @n.x1.xdb1.nsg13_lv_nmos[vds] at=206.25u
meas tran hsa find @n.x1.xdb1.nsg13_lv_nmos[vdss] at=206.25u
let h = 1e3*(abs(hva) - abs(hsa))
echo "hr_xdb1_mv = $&h"
if h < hr_min_mv
  let hr_min_mv = h
end
meas tran hva find @n.x1.xdbt.nsg13_lv_nmos[vds] at=206.25u
meas tran hsa find @n.x1.xdbt.nsg13_lv_nmos[vdss] at=206.25u
let h = 1e3*(abs(hva) - abs(hsa))
echo "hr_xdbt_mv = $&h"
if h < hr_min_mv
  let hr_min_mv = h
end
meas tran hva find @n.x1.xsp1.nsg13_lv_nmos[vds] at=206.25u
meas tran hsa find @n.x1.xsp1.nsg13_lv_nmos[vdss] at=206.25u
let h = 1e3*(abs(hva) - abs(hsa))
echo "hr_xsp1_mv = $&h"
if h < hr_min_mv
  let hr_min_mv = h
end
meas tran hva find @n.x1.xcg1.nsg13_lv_pmos[vds] at=206.25u
meas tran hsa find @n.x1.xcg1.nsg13_lv_pmos[vdss] at=206.25u
let h = 1e3*(abs(hva) - abs(hsa))
echo "hr_xcg1_mv = $&h"
if h < hr_min_mv
  let hr_min_mv = h
end
meas tran hva find @n.x1.xcg2.nsg13_lv_pmos[vds] at=206.25u
meas tran hsa find @n.x1.xcg2.nsg13_lv_pmos[vdss] at=206.25u
let h = 1e3*(abs(hva) - abs(hsa))
echo "hr_xcg2_mv = $&h"
if h < hr_min_mv
  let hr_min_mv = h
end
meas tran hva find @n.x1.xrg1.nsg13_lv_pmos[vds] at=206.25u
meas tran hsa find @n.x1.xrg1.nsg13_lv_pmos[vdss] at=206.25u
let h = 1e3*(abs(hva) - abs(hsa))
echo "hr_xrg1_mv = $&h"
if h < hr_min_mv
  let hr_min_mv = h
end
meas tran hva find @n.x1.xrg2.nsg13_lv_pmos[vds] at=206.25u
meas tran hsa find @n.x1.xrg2.nsg13_lv_pmos[vdss] at=206.25u
let h = 1e3*(abs(hva) - abs(hsa))
echo "hr_xrg2_mv = $&h"
if h < hr_min_mv
  let hr_min_mv = h
end
meas tran hva find @n.x1.xsg1.nsg13_lv_nmos[vds] at=206.25u
meas tran hsa find @n.x1.xsg1.nsg13_lv_nmos[vdss] at=206.25u
let h = 1e3*(abs(hva) - abs(hsa))
echo "hr_xsg1_mv = $&h"
if h < hr_min_mv
  let hr_min_mv = h
end
meas tran hva find @n.x1.xlb1.nsg13_lv_pmos[vds] at=206.25u
meas tran hsa find @n.x1.xlb1.nsg13_lv_pmos[vdss] at=206.25u
let h = 1e3*(abs(hva) - abs(hsa))
echo "hrd_xlb1_mv = $&h"
meas tran hva find @n.x1.xlb2.nsg13_lv_pmos[vds] at=206.25u
meas tran hsa find @n.x1.xlb2.nsg13_lv_pmos[vdss] at=206.25u
let h = 1e3*(abs(hva) - abs(hsa))
echo "hrd_xlb2_mv = $&h"
meas tran hva find @n.x1.xlg1.nsg13_lv_pmos[vds] at=206.25u
meas tran hsa find @n.x1.xlg1.nsg13_lv_pmos[vdss] at=206.25u
let h = 1e3*(abs(hva) - abs(hsa))
echo "hrd_xlg1_mv = $&h"
meas tran hva find @n.x1.xlg2.nsg13_lv_pmos[vds] at=206.25u
meas tran hsa find @n.x1.xlg2.nsg13_lv_pmos[vdss] at=206.25u
let h = 1e3*(abs(hva) - abs(hsa))
echo "hrd_xlg2_mv = $&h"
meas tran hva find @n.x1.xqx.nsg13_lv_nmos[vds] at=206.25u
meas tran hsa find @n.x1.xqx.nsg13_lv_nmos[vdss] at=206.25u
let h = 1e3*(abs(hva) - abs(hsa))
echo "hrd_xqx_mv = $&h"
meas tran hva find @n.x1.xqy.nsg13_lv_nmos[vds] at=206.25u
meas tran hsa find @n.x1.xqy.nsg13_lv_nmos[vdss] at=206.25u
let h = 1e3*(abs(hva) - abs(hsa))
echo "hrd_xqy_mv = $&h"
meas tran hva find @n.x1.xeb1.nsg13_lv_nmos[vds] at=206.25u
meas tran hsa find @n.x1.xeb1.nsg13_lv_nmos[vdss] at=206.25u
let h = 1e3*(abs(hva) - abs(hsa))
echo "hrd_xeb1_mv = $&h"
meas tran hva find @n.x1.xebt.nsg13_lv_nmos[vds] at=206.25u
meas tran hsa find @n.x1.xebt.nsg13_lv_nmos[vdss] at=206.25u
let h = 1e3*(abs(hva) - abs(hsa))
echo "hrd_xebt_mv = $&h"
meas tran hva find @n.x1.xeg1.nsg13_lv_nmos[vds] at=206.25u
meas tran hsa find @n.x1.xeg1.nsg13_lv_nmos[vdss] at=206.25u
let h = 1e3*(abs(hva) - abs(hsa))
echo "hrd_xeg1_mv = $&h"
meas tran hva find @n.x1.xdg1.nsg13_lv_nmos[vds] at=206.25u
meas tran hsa find @n.x1.xdg1.nsg13_lv_nmos[vdss] at=206.25u
let h = 1e3*(abs(hva) - abs(hsa))
echo "hrd_xdg1_mv = $&h"

echo "a_rrl = $&a_rrl"
echo "a_rrl_p = $&a_rrl_p"
echo "off_pair_uv = $&off_pair_uv"
echo "off_pair_p_uv = $&off_pair_p_uv"
echo "off_raw_uv = $&off_raw_uv"
echo "off_raw_p_uv = $&off_raw_p_uv"
echo "cm_err0_mv = $&cm_err0_mv"
echo "cm_err0_p_mv = $&cm_err0_p_mv"
echo "cm_err_mv = $&cm_err_mv"
echo "cm_err_p_mv = $&cm_err_p_mv"
echo "share_pct = $&share_pct"
echo "share_p_pct = $&share_p_pct"
echo "settle_us = $&settle_us"
echo "settle_p_us = $&settle_p_us"
echo "step_settle_us = $&step_settle_us"
echo "step_settle_p_us = $&step_settle_p_us"
echo "idd_ua = $&idd_ua"
echo "hr_min_mv = $&hr_min_mv"
.endc
.end
