* ======================================================================================================================
* amp2_ac.sp: amp2 AC gain, margins, CM loop, headroom
* ======================================================================================================================
* amp2 block bench: open-loop differential AC gain, unity-gain frequency, phase margin, the CM (CMC) loop,
* supply current and headroom at full swing, at the three corners in one run.
* Run from the project's root:  ngspice -b benches/blocks/amp2_ac.sp
* Circuits: benches/blocks/amp2_{tt,ss,ff}.cir (kit models by $PDK_ROOT, corner, supply, temperature), each
* including the shared fixture benches/blocks/amp2_fixture.inc (ideal 100 nA NB/PB bias on its own supply,
* DC-only unity feedback, DC-only ideal unity-gain CMFB, 2.3 pF a side).  The kit's OSDI models are loaded here.
* Figures, one line per corner, "<corner>: name = value":
*   a0_db      differential gain at 1 mHz
*   fu_hz      unity-gain frequency of OUTP-OUTN / (INP-INN)
*   pm_deg     180 + phase at fu_hz (amp2 in unity feedback: the worst case; in the main loop it crosses lower)
*   ph_half_deg 180 + phase at fu_hz/2 (about where the main loop crosses, beta*A1 ~ 0.5)
*   f135_hz    frequency where the phase reaches -135 deg (the non-dominant poles' effect; keep >> fu)
*   gm_db      gain margin: -gain at the -180 deg crossing
*   cm_dc_db, cm_fu_hz, cm_pm_deg, cm_n: output CM / CMC as the loop gain of a unity-gain CMFB (CMC up moves
*              the CM down): DC gain, the unity crossing (highest), its phase margin, number of crossings
*   cin_ff     input capacitance a side at 10 kHz (it loads stage 1's output O1 through CH2)
*   idd_ua     amp2's supply current; vocm_v output CM; cmc_nb_mv CMC - NB at rest
*   headroom_min_mv  min over the saturated devices (the drain-end device of each stack, the load-bias diode MD
*              and its feeder MF included) of VDS - VDSsat,
*              with the output difference held at +0.46 V and at -0.46 V (+-0.23 V a side)
.control
set num_threads=1
osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
* the saturated devices (drain-end device of each stack); edit with amp2.spice
set devs = ( xm0_1.nsg13_lv_nmos xm1a.nsg13_lv_nmos xm1b.nsg13_lv_nmos xm3a_1.nsg13_lv_pmos xm3b_1.nsg13_lv_pmos xmc_1.nsg13_lv_nmos xm11.nsg13_lv_pmos xm6a.nsg13_lv_pmos xm6b.nsg13_lv_pmos xm7a.nsg13_lv_nmos xm7b.nsg13_lv_nmos xmf_1.nsg13_lv_nmos xmd_1.nsg13_lv_pmos )
foreach c tt ss ff
  source benches/blocks/amp2_{$c}.cir
  setplot new
  set scr = $curplot
  let hr_all = 10
  op
  let idd_ua = -1e6*i(vdda)
  let vocm_v = (v(outp)+v(outn))/2
  let cmc_nb_mv = 1000*(v(cmc)-v(nb))
  echo "$c op: nb $&v(nb) pb $&v(pb) cmc $&v(cmc) tail $&v(x1.tail) xa $&v(x1.xa) xb $&v(x1.xb) g $&v(x1.g) outp $&v(outp) outn $&v(outn)"
  echo "$c op: I(nA) m0 $&@n.x1.xm0_1.nsg13_lv_nmos[ids] m1a $&@n.x1.xm1a.nsg13_lv_nmos[ids] m3a $&@n.x1.xm3a_1.nsg13_lv_pmos[ids] mc $&@n.x1.xmc_1.nsg13_lv_nmos[ids] m6a $&@n.x1.xm6a.nsg13_lv_pmos[ids] m7a $&@n.x1.xm7a.nsg13_lv_nmos[ids]"
  echo "$c op: gm(uS) m1a $&@n.x1.xm1a.nsg13_lv_nmos[gm] m3a $&@n.x1.xm3a_1.nsg13_lv_pmos[gm] m6a $&@n.x1.xm6a.nsg13_lv_pmos[gm] cgg m1a $&@n.x1.xm1a.nsg13_lv_nmos[cgg]"
  set r_idd = "$&idd_ua"
  set r_vocm = "$&vocm_v"
  set r_cmc = "$&cmc_nb_mv"
  * differential loop
  ac dec 40 1m 10Meg
  let a = v(outp)-v(outn)
  let adb = db(a)
  let ph = 180/pi*cph(a)
  meas ac a0_db find adb at=1m
  let cin = imag(i(eap))/(2*pi*frequency*0.5)
  meas ac cin10k find cin at=10k
  let cin_ff = 1e15*abs(cin10k)
  meas ac fu_hz when adb=0
  meas ac ph_fu find ph when adb=0
  let pm_deg = 180 + ph_fu
  let fhalf = fu_hz/2
  meas ac ph_half find ph at=fhalf
  let ph_half_deg = 180 + ph_half
  meas ac f135_hz when ph=-135
  meas ac g180 find adb when ph=-180
  let gm_db = -g180
  set r_a0 = "$&a0_db"
  set r_cin = "$&cin_ff"
  set r_fu = "$&fu_hz"
  set r_pm = "$&pm_deg"
  set r_phh = "$&ph_half_deg"
  set r_f135 = "$&f135_hz"
  set r_gm = "$&gm_db"
  * CM loop: CMC driven alone (the fixture's CMFB is open above 1 mHz); loop gain of a unity CMFB = -CM/CMC
  alter VID ac = 0
  alter VCMC ac = 1
  ac dec 40 1 10Meg
  let tcm = -(v(outp)+v(outn))/2/v(cmc)
  let tdb = db(tcm)
  let tph = 180/pi*cph(tcm)
  meas ac cm_dc_db find tdb at=1
  let ncross = 0
  let kk = 1
  let np = length(tdb)
  let icross = 0
  while kk < np
    if (tdb[kk-1] > 0) & (tdb[kk] <= 0)
      let ncross = ncross + 1
      let icross = kk
    end
    if (tdb[kk-1] <= 0) & (tdb[kk] > 0)
      let ncross = ncross + 1
    end
    let kk = kk + 1
  end
  let fq = real(frequency)
  let cm_fu_hz = fq[icross]
  let cm_pm_deg = 180 + tph[icross]
  set r_cmdc = "$&cm_dc_db"
  set r_cmfu = "$&cm_fu_hz"
  set r_cmpm = "$&cm_pm_deg"
  set r_cmn = "$&ncross"
  alter VCMC ac = 0
  alter VID ac = 1
  * headroom at full swing
  set hrdev = none
  foreach sw 0.46 -0.46
    alter VSET dc = $sw
    op
    foreach d $devs
      let mm = @n.x1.{$d}[vds] - @n.x1.{$d}[vdss]
      let hh = {$scr}.hr_all
      if mm < hh
        let {$scr}.hr_all = mm
        set hrdev = "$d at $sw"
      end
    end
    echo "$c swing $sw: outp $&v(outp) outn $&v(outn) xa $&v(x1.xa) xb $&v(x1.xb) tail $&v(x1.tail)"
  end
  alter VSET dc = 0
  setplot $scr
  let headroom_min_mv = 1000*hr_all
  echo "$c: smallest VDS - VDSsat at full swing at $hrdev"
  echo "$c: a0_db = $r_a0"
  echo "$c: fu_hz = $r_fu"
  echo "$c: pm_deg = $r_pm"
  echo "$c: ph_half_deg = $r_phh"
  echo "$c: f135_hz = $r_f135"
  echo "$c: gm_db = $r_gm"
  echo "$c: cm_dc_db = $r_cmdc"
  echo "$c: cm_fu_hz = $r_cmfu"
  echo "$c: cm_pm_deg = $r_cmpm"
  echo "$c: cm_n = $r_cmn"
  echo "$c: cin_ff = $r_cin"
  echo "$c: idd_ua = $r_idd"
  echo "$c: vocm_v = $r_vocm"
  echo "$c: cmc_nb_mv = $r_cmc"
  echo "$c: headroom_min_mv = $&headroom_min_mv"
end
.endc
.end
