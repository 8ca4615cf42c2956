* ======================================================================================================================
* amp2_mm_ss.cir: amp2 mismatch circuit at ss_1v08_0c
* ======================================================================================================================
* amp2 block bench circuit at ss_1v08_0c with the kit's MOS and resistor mismatch models; sourced by amp2_offset.sp
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss_mismatch
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs_mismatch
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs
.param vsup=1.08
.temp 0
.include amp2_fixture.inc
.end
