* ======================================================================================================================
* rrl_ota_cm_mc.sp: rrl_ota output common mode under mismatch
* ======================================================================================================================
* rrl_ota_cm_mc: output common mode and pulse-pair offset residue of rrl_ota under mismatch, tt_1v20_27c,
* fixed seeds 1 to 10 (setseed N, then mc_source re-reads this deck with new draws of the kit's MOS mismatch).
* Run from the project's root: ngspice -b benches/blocks/rrl_ota_cm_mc.sp
* Stimulus as benches/blocks/rrl_ota_offset.sp run 2 without the added offset: zero differential input at CM vdd/2,
* 40 kHz clocks, 9 periods from the op; samples at T/4 and 3T/4 of periods 5 to 8. The devices' own mismatch is
* the offset: the bias units of the bench get their own draws too (they move NB/PB only).
* Per seed: cm_mv / cm_p_mv = pulse-pair average output CM - VGN (VBP), worst of the four pairs, signed;
*   res_uv / res_p_uv = |pulse-pair average of OUTP-OUTN (OPP-OPN)| / a_rrl (a_rrl 1.45 / 1.36, the nominal
*   gains of rrl_ota_offset at tt): the cell's own offset left after the pair average, input-referred.
*   raw_mv / raw_p_mv = |half difference of the T/4 and 3T/4 samples|: the chopped offset in each sample, at the output.
* Figures: cm_err_mv, cm_err_p_mv (worst |cm| over the seeds), res_uv_max, res_p_uv_max.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ip/rrl_ota.spice
.option temp=27
.param vdd=1.2
.param vgn_v=0.40
.param vbp_v=0.75
.option method=gear reltol=1e-4
vdd  vdd  0 {vdd}
vddb vddb 0 {vdd}
inb  vddb nb 100n
xnb  nb nb 0 0 sg13_lv_nmos w=0.5u l=8u
ipb  pb 0 100n
xpb  pb pb vddb vddb sg13_lv_pmos w=1.5u l=8u
vgn  vgn 0 {vgn_v}
vbp  vbp 0 {vbp_v}
* PWL repeated, not PULSE: ngspice 45 drops PULSE breakpoints (doc/failures/pulse-breakpoints.md)
vph1 ph1 0 pwl(0 {vdd} 12.4u {vdd} 12.405u 0 25.105u 0 25.11u {vdd} 37.4u {vdd}) r=12.4u
vph2 ph2 0 pwl(0 0 12.6u 0 12.605u {vdd} 24.905u {vdd} 24.91u 0 37.6u 0) r=12.6u
vcm  cm 0 {vdd/2}
x1 vdd 0 cm cm outp outn vgn opp opn vbp ph1 ph2 nb pb rrl_ota
.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
set num_threads=1
let cmw = 0
let cmwp = 0
let resw = 0
let reswp = 0
let run = 1
dowhile run < 11
  set sd = "$&run"
  setseed $sd
  mc_source
  save v(outp) v(outn) v(opp) v(opn)
  tran 20n 225u 0 100n
  let sg = 0
  let sb = 0
  let rg = 0
  let rb = 0
  let cg = 0
  let cb = 0
  let k = 5
  while k < 9
    let t1 = k*25u + 6.25u
    let t2 = k*25u + 18.75u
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
    let c1 = (gp1 + gn1 + gp2 + gn2)/4 - 0.40
    let c2 = (bp1 + bn1 + bp2 + bn2)/4 - 0.75
    if abs(c1) > abs(cg)
      let cg = c1
    end
    if abs(c2) > abs(cb)
      let cb = c2
    end
    let k = k + 1
  end
  let cm_mv = 1e3*cg
  let cm_p_mv = 1e3*cb
  let res_uv = 1e6*abs(sg/4)/1.45
  let res_p_uv = 1e6*abs(sb/4)/1.36
  let raw_mv = 1e3*abs(rg/4)
  let raw_p_mv = 1e3*abs(rb/4)
  echo "seed $sd: cm_mv $&cm_mv cm_p_mv $&cm_p_mv res_uv $&res_uv res_p_uv $&res_p_uv raw_mv $&raw_mv raw_p_mv $&raw_p_mv"
  if abs(cm_mv) > cmw
    let cmw = abs(cm_mv)
  end
  if abs(cm_p_mv) > cmwp
    let cmwp = abs(cm_p_mv)
  end
  if res_uv > resw
    let resw = res_uv
  end
  if res_p_uv > reswp
    let reswp = res_p_uv
  end
  let run = run + 1
end
echo "cm_err_mv = $&cmw"
echo "cm_err_p_mv = $&cmwp"
echo "res_uv_max = $&resw"
echo "res_p_uv_max = $&reswp"
.endc
.end
