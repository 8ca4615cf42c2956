* ======================================================================================================================
* amp2_ff.cir: amp2 block circuit at ff_1v32_70c
* ======================================================================================================================
* amp2 block bench circuit at ff_1v32_70c (nominal models); sourced by amp2_ac.sp and amp2_noise.sp
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_bcs
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_bcs
.param vsup=1.32
.temp 70
.include amp2_fixture.inc
.end
