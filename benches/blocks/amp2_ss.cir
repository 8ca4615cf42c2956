* ======================================================================================================================
* amp2_ss.cir: amp2 block circuit at ss_1v08_0c
* ======================================================================================================================
* amp2 block bench circuit at ss_1v08_0c (nominal models); sourced by amp2_ac.sp and amp2_noise.sp
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs
.param vsup=1.08
.temp 0
.include amp2_fixture.inc
.end
