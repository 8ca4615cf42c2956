* rrl_ota_offset: block bench for rrl_ota (architecture DR5), tt_1v20_27c
* Run: cd /tmp/rrl_ota && ngspice -b /work/main/benches/blocks/rrl_ota_offset.sp
*   (the folder holds the kit's .spiceinit; PDK=ihp-sg13g2)
* Other corners: swap the three .lib lines (mos_ss/res_wcs/cap_wcs, mos_ff/res_bcs/cap_bcs) and the
* four corner .param lines below (temp, vdd, vgn, vbp); nothing else changes.
*
* Stimulus: input CM vdd/2, PH1/PH2 at 20 kHz (T = 50 us, 5 ns edges, 200 ns dead time, PH1 high in the
* first half), NB/PB from ideal 100 nA into diode-connected units (on their own supply, so idd is the
* cell's), VGN/VBP ideal. 8 periods after the op; samples at T/4 and 3T/4 of periods 4 to 7.
*  run 1 (gain): 10 mV DC differential in. a_rrl = pulse-pair average of OUTP-OUTN / 10 mV (a_rrl_p: OPP-OPN).
*        After period 7 a 60 fF capacitor per output, precharged to the reference (the worst case: the
*        whole output differential is shared), is connected for 50 ns at T/4: share_pct = how much of
*        the differential output it took (brief: < 1 %).
*  run 2 (offset, DR5): zero input, a 5 mV offset in series with INP inside the input chopper. The cell
*        cannot hold an ideal source, so the bench applies the exact equivalent from outside: a source
*        in series with INP that is +5 mV in PH1 and -5 mV in PH2 (its edges in the dead time); after
*        the input chopper it is a constant +5 mV at the input pair, like the cell's own offset.
*        off_pair_uv = |pulse-pair average of OUTP-OUTN| / a_rrl (input-referred, uV);
*        off_raw_uv = |half difference of the two samples| / a_rrl: the offset that is in each sample
*        (shows the 5 mV is really applied); the _p figures are the same for OPP/OPN.
*  cm_err_mv / cm_err_p_mv: worst |pulse-pair average output CM - VGN (VBP)| over both runs, mV.
*  idd_ua: mean current from the cell's VDD over periods 4 to 7 of run 2 (clock inverters included).

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include /work/main/ip/rrl_ota.spice

* ---- corner parameters (tt_1v20_27c)
.option temp=27
.param vdd=1.2
.param vgn_v=0.40
.param vbp_v=0.80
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
* clocks: PH1 high from t=0 to 24.895 us (so the op has the choppers closed), low 24.895-50.105 us;
* PH2 high 25.105-49.895 us; period 50 us, 200 ns dead time
vph1 ph1 0 pulse({vdd} 0 24.89u 5n 5n 25.21u 50u)
vph2 ph2 0 pulse(0 {vdd} 25.1u 5n 5n 24.79u 50u)
* input: CM vdd/2, vid DC differential, vos chopped offset equivalent in series with INP
vcm  cm 0 {vdd/2}
vip  inpa cm {vid/2}
vos  inp inpa pulse({vos} {-vos} 25u 5n 5n 24.99u 50u)
vin  inn cm {-vid/2}

x1 vdd 0 inp inn outp outn vgn opp opn vbp ph1 ph2 nb pb rrl_ota

* ---- charge-share check (run 1 only): 60 fF per output, held at the reference, then connected 50 ns
.model swm sw vt=0.5 vh=0.05 ron=1k roff=1e15
vshr shr 0 pulse(1 0 {tsh-1u} 5n 5n 1 1)
vsh  sh  0 pulse(0 1 {tsh} 5n 5n 50n 1)
s1 outp sgp sh 0 swm
s2 outn sgn sh 0 swm
s3 opp  sbp sh 0 swm
s4 opn  sbn sh 0 swm
s5 sgp vgn shr 0 swm
s6 sgn vgn shr 0 swm
s7 sbp vbp shr 0 swm
s8 sbn vbp shr 0 swm
csgp sgp 0 60f
csgn sgn 0 60f
csbp sbp 0 60f
csbn sbn 0 60f

.control
set num_threads=1
save v(outp) v(outn) v(opp) v(opn) v(vgn) v(vbp) i(vdd)

* ===== run 1: gain, then the charge share at period 8, T/4
alterparam vid=10m
alterparam vos=0
alterparam tsh=412.5u
reset
tran 20n 413u 0 100n
let cmg = 0
let cmb = 0
meas tran vgnm avg v(vgn) from=0 to=400u
meas tran vbpm avg v(vbp) from=0 to=400u
let tper = 50u
let sg = 0
let sb = 0
let k = 4
while k < 8
  let t1 = k*tper + 12.5u
  let t2 = k*tper + 37.5u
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
* charge share: differential output just before and right after the 50 ns connection
meas tran gpb find v(outp) at=412.49u
meas tran gnb find v(outn) at=412.49u
meas tran gpa find v(outp) at=412.56u
meas tran gna find v(outn) at=412.56u
meas tran bpb find v(opp) at=412.49u
meas tran bnb find v(opn) at=412.49u
meas tran bpa find v(opp) at=412.56u
meas tran bna find v(opn) at=412.56u
let share_pct = 100*abs(((gpb - gnb) - (gpa - gna))/(gpb - gnb))
let share_p_pct = 100*abs(((bpb - bnb) - (bpa - bna))/(bpb - bnb))
* keep run-1 results as variables (a new tran makes a new current plot)
set s_a = $&a_rrl
set s_ap = $&a_rrl_p
set s_sh = $&share_pct
set s_shp = $&share_p_pct
set s_cmg = $&cmg
set s_cmb = $&cmb

* ===== run 2: zero input, 5 mV offset inside the input chopper
alterparam vid=0
alterparam vos=5m
alterparam tsh=1
reset
tran 20n 400u 0 100n
let a_rrl = $s_a
let a_rrl_p = $s_ap
let share_pct = $s_sh
let share_p_pct = $s_shp
let cmg = $s_cmg
let cmb = $s_cmb
meas tran vgnm avg v(vgn) from=0 to=400u
meas tran vbpm avg v(vbp) from=0 to=400u
let tper = 50u
let sg = 0
let sb = 0
let rg = 0
let rb = 0
let k = 4
while k < 8
  let t1 = k*tper + 12.5u
  let t2 = k*tper + 37.5u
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
meas tran iavg avg i(vdd) from=200u to=400u
let idd_ua = -1e6*iavg
let cm_err_mv = 1e3*cmg
let cm_err_p_mv = 1e3*cmb

echo "a_rrl = $&a_rrl"
echo "a_rrl_p = $&a_rrl_p"
echo "off_pair_uv = $&off_pair_uv"
echo "off_pair_p_uv = $&off_pair_p_uv"
echo "off_raw_uv = $&off_raw_uv"
echo "off_raw_p_uv = $&off_raw_p_uv"
echo "cm_err_mv = $&cm_err_mv"
echo "cm_err_p_mv = $&cm_err_p_mv"
echo "share_pct = $&share_pct"
echo "share_p_pct = $&share_p_pct"
echo "idd_ua = $&idd_ua"
.endc
.end
