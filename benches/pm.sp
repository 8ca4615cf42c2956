* ======================================================================================================================
* pm.sp: phase margins of the main and CMFB loops
* ======================================================================================================================
* kedra pm bench: loop gains with the choppers frozen in phase 1 (benches/common/frozen.inc), by Middlebrook's
* double injection at each break, so neither side's impedance needs to be ideal:
*   T_v = -v_x/v_y (series source from x to y), T_i = -i_S/i_L (current injected at the junction; i_S flows from
*   the driver into it, i_L from it into the load),
*   T = (T_v T_i - 1)/(T_v + T_i + 2), written with T_i = i_S/i_L multiplied out (no division by i_L, which an
*   ideal driver makes zero); x is the driving side, y the loaded side.
* Loops: main (between OUT and FB, differential), cm1 (CMFB1's CMC net to the stage-1 tail), cm2 (CMFB2's CMC net to
* amp2). Figures (benches/measure/pm.py): pm_amp2_deg, pm_cmfb_deg (the lower CMFB loop) and every crossing above
* 100 Hz; a loop with other than one crossing fails. Also the stage-1 gain A1 = (O1P-O1N)/(GNP-GNN) from the first
* run, and fo1_khz, its -3 dB frequency against its value at 1 kHz: the stage-1 output pole (at least 4 f_CH, DR10).
.include ip/kedra.spice
.include benches/common/frozen.inc
* the boost driven from the output, as in kedra
VBOP bop outp 0
VBON bon outn 0
* C_D's plates driven by the servo, as in kedra
VDSP dp dsp 0
VDSN dn dsn 0
VINCM inn 0 {vdd/2}
VIN inp inn 0
* main loop break, P and N: driver OUT (x), load FB (y)
VMDP outp xp 0
VZP fbp xp DC 0 AC 0
IZP 0 xp DC 0 AC 0
VMDN outn xn 0
VZN fbn xn DC 0 AC 0
IZN 0 xn DC 0 AC 0
* CMFB1 break: driver cmc1s (x1), load cmc1 (tail gate)
VMD1 cmc1s x1 0
VZ1 cmc1 x1 DC 0 AC 0
IZ1 0 x1 DC 0 AC 0
* CMFB2 break: driver cmc2s (x2), load cmc2 (amp2's CMC)
VMD2 cmc2s x2 0
VZ2 cmc2 x2 DC 0 AC 0
IZ2 0 x2 DC 0 AC 0
.control
set num_threads=1
op
echo "op_cmc1 = $&v(cmc1)"
echo "op_cmc2 = $&v(cmc2)"
echo "op_o1p = $&v(o1p)"
echo "op_outp = $&v(outp)"
echo "op_gnp = $&v(gnp)"
* main loop, voltage then current injection (differential)
alter @vzp[acmag] = 0.5
alter @vzn[acmag] = -0.5
ac dec 40 10 10meg
let tv = -(v(xp)-v(xn))/(v(fbp)-v(fbn))
let a1 = (v(o1p)-v(o1n))/(v(gnp)-v(gnn))
alter @vzp[acmag] = 0
alter @vzn[acmag] = 0
alter @izp[acmag] = 0.5
alter @izn[acmag] = -0.5
ac dec 40 10 10meg
let is = i(vmdp)-i(vmdn)
let il = i(vzp)-i(vzn)
let tmain = (ac1.tv*is - il)/(ac1.tv*il + is + 2*il)
alter @izp[acmag] = 0
alter @izn[acmag] = 0
* CMFB1
alter @vz1[acmag] = 1
ac dec 40 10 10meg
let tv = -v(x1)/v(cmc1)
alter @vz1[acmag] = 0
alter @iz1[acmag] = 1
ac dec 40 10 10meg
let is = i(vmd1)
let il = i(vz1)
let tcm1 = (ac3.tv*is - il)/(ac3.tv*il + is + 2*il)
alter @iz1[acmag] = 0
* CMFB2
alter @vz2[acmag] = 1
ac dec 40 10 10meg
let tv = -v(x2)/v(cmc2)
alter @vz2[acmag] = 0
alter @iz2[acmag] = 1
ac dec 40 10 10meg
let is = i(vmd2)
let il = i(vz2)
let tcm2 = (ac5.tv*is - il)/(ac5.tv*il + is + 2*il)
let main_db = db(ac2.tmain)
let main_ph = 180/pi*cph(ac2.tmain)
let cm1_db = db(ac4.tcm1)
let cm1_ph = 180/pi*cph(ac4.tcm1)
let cm2_db = db(tcm2)
let cm2_ph = 180/pi*cph(tcm2)
let a1_db = db(ac1.a1)
set wr_singlescale
set wr_vecnames
wrdata loops.txt main_db main_ph cm1_db cm1_ph cm2_db cm2_ph a1_db
.endc
.end
