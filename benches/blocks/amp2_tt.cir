* ======================================================================================================================
* amp2_tt.cir: amp2 block circuit at tt_1v20_27c
* ======================================================================================================================
* amp2 block bench circuit at tt_1v20_27c (nominal models); sourced by amp2_ac.sp and amp2_noise.sp
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vsup=1.2
.temp 27
.include amp2_fixture.inc
.end
