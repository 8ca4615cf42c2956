* ======================================================================================================================
* amp2_mm_tt.cir: amp2 mismatch circuit at tt_1v20_27c
* ======================================================================================================================
* amp2 block bench circuit at tt_1v20_27c with the kit's MOS and resistor mismatch models; sourced by amp2_offset.sp
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ_mismatch
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vsup=1.2
.temp 27
.include amp2_fixture.inc
.end
