* ======================================================================================================================
* bias_mc.sp: the stage-1 current's spread from the bias tree, a DC Monte Carlo (DR24)
* ======================================================================================================================
* bias_mc: the stage-1 tail current and the bias tree's supply current over 80 fixed seeds at tt_1v20_27c, from ops of
* the bias tree alone with the kit's MOS mismatch (setseed N, then mc_source re-reads the deck with new draws).
* Run from the project's root: ngspice -b benches/blocks/bias_mc.sp (about 20 s).
* The stage-1 tail stands in as its one device (w=96u l=2u ng=8 at PBT, its drain 0.3 V under VDD, its V_SD in the
* amplifier at tt). IBIAS is an ideal 200 nA. Printed, each as mean, sigma and sigma/mean over the seeds:
*   tail      the tail's current from ip/bias.spice as it is (PD and PRE low)
*   supply    that bias block's own supply current (its branches, IBIAS excluded)
*   s4_all    step 4's chain (NB: two units; PBT: one NMOS unit into one tail unit), every device drawn
*   s4_nb, s4_mnt, s4_mpt, s4_tail: step 4's chain with one part drawn and the others nominal (mm_ok=0): the NB
*             diode, the NMOS copy XMNT, the PMOS diode XMPT, the tail itself: which mirror sets the spread
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ip/bias.spice
.option temp=27
.param vdd=1.2
vdd  vdd  0 {vdd}
vddb vddb 0 {vdd}
* ---- today's bias block and the tail
iib  vdd ibias 200n
xb   vddb 0 ibias 0 nb pb pbt vbp vgn vcm 0 bias
xt   dt pbt vdd vdd sg13_lv_pmos w=96u l=2u ng=8
vdt  dt 0 {vdd-0.3}
* ---- step 4's chain, five copies: everything drawn, then one part drawn at a time
.subckt s4chain vdd mnb=1 mmn=1 mmp=1 mt=1
ir  vdd nb 200n
x1  nb nb 0 0 sg13_lv_nmos w=0.5u l=8u mm_ok=mnb
x2  nb nb 0 0 sg13_lv_nmos w=0.5u l=8u mm_ok=mnb
x3  pbt nb 0 0 sg13_lv_nmos w=0.5u l=8u mm_ok=mmn
x4  pbt pbt vdd vdd sg13_lv_pmos w=1.33u l=2u mm_ok=mmp
x5  dt pbt vdd vdd sg13_lv_pmos w=96u l=2u ng=8 mm_ok=mt
vdt dt 0 0.9
.ends
xs1 vdd s4chain mnb=1 mmn=1 mmp=1 mt=1
xs2 vdd s4chain mnb=1 mmn=0 mmp=0 mt=0
xs3 vdd s4chain mnb=0 mmn=1 mmp=0 mt=0
xs4 vdd s4chain mnb=0 mmn=0 mmp=1 mt=0
xs5 vdd s4chain mnb=0 mmn=0 mmp=0 mt=1
.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
set num_threads=1
let n = 80
let tail = vector(n)
let supply = vector(n)
let s4_all = vector(n)
let s4_nb = vector(n)
let s4_mnt = vector(n)
let s4_mpt = vector(n)
let s4_tail = vector(n)
let run = 0
dowhile run < n
  let sd = run + 1
  setseed $&sd
  mc_source
  op
  let tail[run] = i(vdt)*1e6
  let supply[run] = -i(vddb)*1e6
  let s4_all[run] = i(v.xs1.vdt)*1e6
  let s4_nb[run] = i(v.xs2.vdt)*1e6
  let s4_mnt[run] = i(v.xs3.vdt)*1e6
  let s4_mpt[run] = i(v.xs4.vdt)*1e6
  let s4_tail[run] = i(v.xs5.vdt)*1e6
  let run = run + 1
end
foreach v tail supply s4_all s4_nb s4_mnt s4_mpt s4_tail
  let m = mean($v)
  let s = sqrt(mean(($v - m)^2))
  let r = s/m*100
  echo "$v: mean $&m uA, sigma $&s uA, sigma/mean $&r %"
end
.endc
.end
