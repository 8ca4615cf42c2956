* kedra noise bench: input-referred noise around f_CH, .noise with the choppers frozen in phase 1
* kedra_open in the frozen set-up of benches/common/frozen.inc (R_eff resistors, CM keepers), FB tied to OUT, the
* input source VIN between INP and INN on a vdd/2 common mode. Figures (benches/measure/noise.py): vn_nv = rms of
* the input-referred density over 21 points in 0.95 to 1.05 f_CH; densities at f_CH/20 and f_CH/2 for information.
* The op values are printed; the run fails on a transient-op fallback.
.include ip/kedra.spice
.include benches/common/frozen.inc
VINCM inn 0 {vdd/2}
VIN inp inn DC 0 AC 1
VFBP fbp outp 0
VFBN fbn outn 0
VC1 cmc1 cmc1s 0
VC2 cmc2 cmc2s 0
.control
set num_threads=1
op
let idd_ua = -i(vdd)*1e6
echo "op_idd_ua = $&idd_ua"
echo "op_gnp = $&v(gnp)"
echo "op_gnn = $&v(gnn)"
echo "op_gpp = $&v(gpp)"
echo "op_vgn = $&v(vgn)"
echo "op_vbp = $&v(vbp)"
echo "op_cmc1 = $&v(cmc1)"
echo "op_cmc2 = $&v(cmc2)"
echo "op_o1p = $&v(o1p)"
echo "op_o1n = $&v(o1n)"
echo "op_outp = $&v(outp)"
echo "op_outn = $&v(outn)"
noise v(outp,outn) vin lin 21 19k 21k
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise_spectrum
noise v(outp,outn) vin lin 19 1k 19k
setplot noise3
wrdata spot.txt inoise_spectrum
.endc
.end
