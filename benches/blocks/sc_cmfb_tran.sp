* ======================================================================================================================
* sc_cmfb_tran.sp: sc_cmfb closing a stand-in CM loop
* ======================================================================================================================
* sc_cmfb_tran: block bench of sc_cmfb closing the CM loop of a stand-in differential stage.
* Run from the project's root: make block BENCH=sc_cmfb_tran (ngspice -b benches/blocks/sc_cmfb_tran.sp; the kit's
*   models come from $PDK_ROOT, which ngspice expands in .lib, and its OSDI modules are loaded in .control).
* Corner tt_1v20_27c. For the other corners change the three .lib lines, vdd and .temp:
*   ss_1v08_0c: mos_ss res_wcs cap_wcs, vdd=1.08, .temp 0 ; ff_1v32_70c: mos_ff res_bcs cap_bcs, vdd=1.32, .temp 70
* Stand-in stage: NMOS pair w=20u l=1u (gates at vdd/2), PMOS loads of 20 PB units each (2 uA a side),
* NMOS tail of 40 NB units (w=0.5u l=8u, as kedra's stage-1 tail) with its gate at CMC, 1 pF per output.
* VREF = vdd/2, VBIAS = NB (100 nA into a diode-connected unit), PB likewise.
* PH1/PH2 40 kHz, 0/vdd, 5 ns edges, 200 ns dead time, PH1 high first. vdd ramps from 0 in 1 us,
* uic (all capacitors uncharged), 40 periods.
* Figures (printed as name = number):
*   cm_final_mv       mean of CM(SP,SN) - VREF over periods 36-40
*   cm_settle_periods first period k from which every per-period mean of CM stays within 2 mV of cm_final_mv
*   cm_step_mv        max - min of CM(SP,SN) over periods 36-40 (steady-state disturbance within a period)
*   cm_edge_mv        CM change across the last PH1->PH2 edge (C2 connection), part of cm_step_mv
*   cmc_mv, nb_mv     mean CMC and NB (steady state CMC - NB = CM - VREF up to the leakage term)
*   ig_tail_pa        DC gate current of the 40-unit tail (drawn from CMC, supplied only through C2)
*   cm_leak_pred_mv   ig_tail/(2*C2*f_CH) with C2 = 121.5 fF: predicted leakage part of cm_final_mv
*   icell_na          mean VDD current of the cell over periods 36-40 (inverters, switching, leakage)

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ip/sc_cmfb.spice

.param vdd=1.2
.temp 27
.param tper=25u

* supplies: VDDS for the stand-in and bias, VDDC for the cell alone (its current is measured)
VDDS vdds 0 PWL(0 0 1u {vdd})
VDDC vddc 0 PWL(0 0 1u {vdd})
BREF vref 0 V = V(vdds)/2
BIN  vin  0 V = V(vdds)/2

* bias: NB from 100 nA into a diode-connected NMOS unit; PB from 100 nA out of a diode-connected PMOS unit
INB vdds nb 100n
XMNB nb nb 0 0 sg13_lv_nmos w=0.5u l=8u
IPB pb 0 100n
XMPB pb pb vdds vdds sg13_lv_pmos w=1.5u l=8u

* stand-in stage
XM1 sn vin tail 0 sg13_lv_nmos w=20u l=1u
XM2 sp vin tail 0 sg13_lv_nmos w=20u l=1u
XML1 sn pb vdds vdds sg13_lv_pmos w=1.5u l=8u m=20
XML2 sp pb vdds vdds sg13_lv_pmos w=1.5u l=8u m=20
VIG cmc cmcg 0
XMT tail cmcg 0 0 sg13_lv_nmos w=0.5u l=8u m=40
CLP sp 0 1p
CLN sn 0 1p

* clocks 0/vdd (scaled with the ramping supply)
VU1 u1 0 PWL(0 0 5n 1 12.295u 1 12.3u 0 25u 0) r=0   $ PWL repeated: ngspice 45 drops PULSE breakpoints (doc/failures/pulse-breakpoints.md)
VU2 u2 0 PWL(0 0 12.5u 0 12.505u 1 24.795u 1 24.8u 0 25u 0) r=0
BPH1 ph1 0 V = V(vddc)*V(u1)
BPH2 ph2 0 V = V(vddc)*V(u2)

XCM vddc 0 sp sn cmc vref nb ph1 ph2 sc_cmfb

.option method=gear reltol=1e-4
.save v(sp) v(sn) v(vref) v(cmc) v(nb) i(vddc) i(vig)

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
set num_threads=1
tran 20n 1m 0 200n uic
let tp = 25u
let cm = (v(sp)+v(sn))/2 - v(vref)
let t0 = 35*tp
let t1 = 40*tp
let te1 = 39*tp + 12.2u
let te2 = 39*tp + 13.0u
meas tran cmavg avg cm from=$&t0 to=$&t1
meas tran cmmax max cm from=$&t0 to=$&t1
meas tran cmmin min cm from=$&t0 to=$&t1
meas tran cme1 find cm at=$&te1
meas tran cme2 find cm at=$&te2
meas tran cmcavg avg v(cmc) from=$&t0 to=$&t1
meas tran nbavg avg v(nb) from=$&t0 to=$&t1
meas tran icell avg i(vddc) from=$&t0 to=$&t1
meas tran igt avg i(vig) from=$&t0 to=$&t1
let cm_final_mv = cmavg*1000
let cm_step_mv = (cmmax-cmmin)*1000
let cm_edge_mv = (cme2-cme1)*1000
let cmc_mv = cmcavg*1000
let nb_mv = nbavg*1000
let icell_na = -icell*1e9
let ig_tail_pa = igt*1e12
let cm_leak_pred_mv = igt/(2*121.5e-15*40e3)*1000
* settling: scan back from the last period; stop at the first period mean out of +-2 mV
let settle = 40
let k = 39
while k >= 0
  let ta = k*tp
  let tb = (k+1)*tp
  meas tran pmean avg cm from=$&ta to=$&tb
  if abs(pmean - cmavg) > 0.002
    break
  end
  let settle = k
  let k = k - 1
end
let cm_settle_periods = settle
* start-up range (no CM latch at a rail): extremes of CMC after the supply is up
meas tran cmcmax max v(cmc) from=2u to=$&t1
meas tran cmcmin min v(cmc) from=2u to=$&t1
let cmc_max_mv = cmcmax*1000
let cmc_min_mv = cmcmin*1000
echo "RESULTS"
print cm_final_mv cm_settle_periods cm_step_mv cm_edge_mv cmc_mv nb_mv ig_tail_pa cm_leak_pred_mv icell_na cmc_max_mv cmc_min_mv
* per-period CM means (information)
let k = 0
while k < 40
  let ta = k*tp
  let tb = (k+1)*tp
  meas tran pm avg cm from=$&ta to=$&tb
  let pmm = pm*1000
  echo "period $&k cm_mean_mv $&pmm"
  let k = k + 1
end
.endc
.end
