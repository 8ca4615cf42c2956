* amp2 block bench: open-loop differential AC gain, unity-gain frequency, phase margin, supply current,
* and the output headroom at full swing.  Plain ngspice:  cd /tmp/amp2 && ngspice -b /work/main/benches/blocks/amp2_ac.sp
* (the folder needs the kit's .spiceinit, PDK=ihp-sg13g2).
* Corner: tt_1v20_27c as committed.  Other corners: edit the three .lib lines, vsup and .temp:
*   ss_1v08_0c: mos_ss res_wcs cap_wcs, vsup=1.08, .temp 0     ff_1v32_70c: mos_ff res_bcs cap_bcs, vsup=1.32, .temp 70
* Method: a DC-only unity feedback (output difference through a 1e-10 Hz low-pass back to the inputs) sets the
* operating point with zero output offset; above 1 mHz the loop is open and the AC source drives
* INP-INN = 1 V.  Output common mode: an ideal unity-gain CMFB, CMC = NB + (OUTP+OUTN)/2 - vsup/2 (bench only).
* Bias: ideal 100 nA into one NMOS unit (NB) and out of one PMOS unit (PB), from their own supply VDDB,
* so idd_ua is amp2's current alone.  Load: 2.3 pF a side to VSS.
* Figures: a0_db (at 1 mHz), fu_hz, pm_deg (180 + phase at fu, unity feedback), idd_ua, vocm_v, cmc_nb_mv,
* headroom_min_mv (min over saturated devices of VDS - VDSsat with the output held at +-0.23 V a side,
* both signs; the drain-end device of each series stack is the one checked).
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include /work/main/ip/amp2.spice
.param vsup=1.2
.temp 27

VDDB vddb 0 {vsup}
VDDA vdda 0 {vsup}
IN vddb nb 100n
XMN nb nb 0 0 sg13_lv_nmos w=0.5u l=8u
IP pb 0 100n
XMP pb pb vddb vddb sg13_lv_pmos w=1.5u l=8u
VCM vcm 0 {vsup/2}
* DC feedback: INP-INN = -(OD_lowpassed - VSET); VSET holds the output difference for the headroom check
VSET vset 0 dc 0
EOD od 0 outp outn 1
RLP od odlp 1
CLP odlp 0 1e9
EIP ip0 vcm odlp vset -0.5
EIN in0 vcm odlp vset 0.5
VAP inp ip0 dc 0 ac 0.5
VAN inn in0 dc 0 ac 0.5 180
BCM cmc 0 V = v(nb) + (v(outp)+v(outn))/2 - v(vcm)
X1 vdda 0 inp inn outp outn cmc nb pb amp2
CLP1 outp 0 2.3p
CLN1 outn 0 2.3p

.control
set num_threads=1
setplot new
set scratch = $curplot
let hr = 10
op
let idd_ua = -1e6*i(vdda)
let vocm_v = (v(outp)+v(outn))/2
let cmc_nb_mv = 1000*(v(cmc)-v(nb))
echo "op: nb $&v(nb) pb $&v(pb) cmc $&v(cmc) xa $&v(x1.xa) xb $&v(x1.xb) tail $&v(x1.tail) g $&v(x1.g) outp $&v(outp) outn $&v(outn)"
set r_idd = "$&idd_ua"
set r_vocm = "$&vocm_v"
set r_cmc = "$&cmc_nb_mv"
ac dec 40 1m 10Meg
let a = v(outp)-v(outn)
let adb = db(a)
let ph = 180/pi*cph(a)
meas ac a0_db find adb at=1m
meas ac fu_hz when adb=0
meas ac ph_fu find ph when adb=0
let pm_deg = 180 + ph_fu
set r_a0 = "$&a0_db"
set r_fu = "$&fu_hz"
set r_pm = "$&pm_deg"
* headroom at full swing: output difference +0.46 V and -0.46 V (+-0.23 V a side)
set devs = ( xmt_1.nsg13_lv_pmos xm1a.nsg13_lv_pmos xm1b.nsg13_lv_pmos xm3a_1.nsg13_lv_nmos xm3b_1.nsg13_lv_nmos xm9a_1.nsg13_lv_nmos xm9b_1.nsg13_lv_nmos xm10_1.nsg13_lv_pmos xm11_1.nsg13_lv_pmos xm12_1.nsg13_lv_nmos xm6a1.nsg13_lv_nmos xm6a2.nsg13_lv_nmos xm6b1.nsg13_lv_nmos xm6b2.nsg13_lv_nmos xm7a1.nsg13_lv_pmos xm7a2.nsg13_lv_pmos xm7a3.nsg13_lv_pmos xm7ta.nsg13_lv_pmos xm7b1.nsg13_lv_pmos xm7b2.nsg13_lv_pmos xm7b3.nsg13_lv_pmos xm7tb.nsg13_lv_pmos xm8a_1.nsg13_lv_nmos xm8b_1.nsg13_lv_nmos xm8fa_1.nsg13_lv_nmos xm8fb_1.nsg13_lv_nmos )
alter VSET dc=0.46
op
echo "swing 0.46: outp $&v(outp) outn $&v(outn)"
let hr = 10
foreach d $devs
  let mm = @n.x1.{$d}[vds] - @n.x1.{$d}[vdss]
  if mm < hr
    let hr = mm
    set hrdev = $d
  end
end
echo "swing 0.46: smallest VDS - VDSsat $&hr V at $hrdev"
set hr_pos = "$&hr"
alter VSET dc=-0.46
op
echo "swing -0.46: outp $&v(outp) outn $&v(outn)"
let hr = 10
foreach d $devs
  let mm = @n.x1.{$d}[vds] - @n.x1.{$d}[vdss]
  if mm < hr
    let hr = mm
    set hrdev = $d
  end
end
echo "swing -0.46: smallest VDS - VDSsat $&hr V at $hrdev"
set hr_neg = "$&hr"
setplot $scratch
let hpos = $hr_pos
let hneg = $hr_neg
let headroom_min_mv = 1000*min(hpos, hneg)
echo "a0_db = $r_a0"
echo "fu_hz = $r_fu"
echo "pm_deg = $r_pm"
echo "idd_ua = $r_idd"
echo "vocm_v = $r_vocm"
echo "cmc_nb_mv = $r_cmc"
echo "headroom_min_mv = $&headroom_min_mv"
.endc
.end
