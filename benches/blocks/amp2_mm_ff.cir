* ======================================================================================================================
* amp2_mm_ff.cir: amp2 mismatch circuit at ff_1v32_70c
* ======================================================================================================================
* amp2 block bench circuit at ff_1v32_70c with the kit's MOS and resistor mismatch models; sourced by amp2_offset.sp
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff_mismatch
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_bcs_mismatch
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_bcs
.param vsup=1.32
.temp 70
.include amp2_fixture.inc
.end
