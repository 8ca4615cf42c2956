* amp2 block bench: input-referred offset over 10 fixed-seed mismatch samples (seeds 1..10).
* Plain ngspice:  cd /tmp/amp2 && ngspice -b /work/main/benches/blocks/amp2_offset.sp
* Corner: tt_1v20_27c with the kit's MOS mismatch library as committed.  Other corners: edit the .lib lines,
* vsup and .temp (ss: mos_ss_mismatch res_wcs cap_wcs 1.08 V 0 C; ff: mos_ff_mismatch res_bcs cap_bcs 1.32 V 70 C).
* Method: unity DC feedback (as amp2_ac.sp), so the output difference equals the input-referred offset
* (times A/(1+A), A > 7000).  Each sample re-reads the netlist with a new seed (setseed + mc_source).
* The bias units of the bench get their own draws too (they move NB/PB only).
* Figures: vos_mean_mv, vos_sigma_mv (sample standard deviation, N-1), vos_maxabs_mv.
.lib cornerMOSlv.lib mos_tt_mismatch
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
EOD od 0 outp outn 1
EIP inp vcm od 0 -0.5
EIN inn vcm od 0 0.5
BCM cmc 0 V = v(nb) + (v(outp)+v(outn))/2 - v(vcm)
X1 vdda 0 inp inn outp outn cmc nb pb amp2
CLP1 outp 0 2.3p
CLN1 outn 0 2.3p

.control
set num_threads=1
setplot new
set scratch = $curplot
let vos = vector(10)
let run = 0
dowhile run < 10
  set run = $&run
  let seed = run + 1
  set sd = "$&seed"
  setseed $sd
  mc_source
  op
  let s_vos = 1000*(v(outp)-v(outn))
  let s_cmc = 1000*(v(cmc)-v(nb))
  let s_idd = -1e6*i(vdda)
  echo "sample seed $sd: vos_mv $&s_vos  cmc-nb_mv $&s_cmc  idd_ua $&s_idd"
  let {$scratch}.vos[$run] = s_vos
  setplot $scratch
  let run = run + 1
end
let vos_mean_mv = mean(vos)
let vos_sigma_mv = sqrt(mean((vos - vos_mean_mv)^2)*10/9)
let vos_maxabs_mv = vecmax(abs(vos))
echo "vos_mean_mv = $&vos_mean_mv"
echo "vos_sigma_mv = $&vos_sigma_mv"
echo "vos_maxabs_mv = $&vos_maxabs_mv"
.endc
.end
