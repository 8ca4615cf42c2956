* ======================================================================================================================
* noise.sp: input-referred noise, choppers frozen
* ======================================================================================================================
* kedra noise bench: input-referred noise of the chopped amplifier, from .noise with the choppers frozen in phase 1
* kedra_open in the frozen set-up of benches/common/frozen.inc (R_eff resistors, CM keepers), FB tied to OUT, the
* source VIN between srcp and srcn on a vdd/2 common mode, each input through 1 kohm made noiseless (DR14).
* In the chopped amplifier every source ahead of CH2 is demodulated from around f_CH, while amp2's noise stays at
* baseband and is divided by A1 (DR10). Hence three .noise runs, each with its per-device summary (second plot):
*   fe:    output O1 (differential), 0.95 to 1.05 f_CH, 21 points: the front end referred to the input at O1;
*   out:   output OUT, 0.95 to 1.05 f_CH: the first cut's output-referred figure, for information;
*   bb:    output OUT, 0.1 to 2 kHz (the band that 0.95 to 1.05 f_CH demodulates to), amp2's share at its input;
*   spot:  output OUT, 9 to 11 Hz: amp2's flicker at its input;
*   ref1, ref2: output OUT, 1.9 to 2.1 kHz, from the input and from amp2's input: the factor between the two;
*   bbin, spotin: output OUT, 0.1 to 2 kHz and 9 to 11 Hz from the input: the servo's devices there (DR31).
* benches/measure/noise.py combines them: vn_nv = sqrt(fe^2 + amp2_bb^2 + dsl_bb^2), vn_10hz_nv = sqrt(fe^2 +
* amp2_10hz^2 + dsl_10hz^2); fe leaves out amp2's and the servo's devices.
* Then two AC runs at f_CH give GN's divider C_S/(C_S + C_F + C_D + C_par), measured rather than summed (C_par holds
* the gates' capacitance with their Miller share and, extracted, the wiring): GN = d X + b OUT, everything else on GN
* being AC ground or moving with GN itself. div2 (amp2's input source alone, the input source at 0) gives b = GN/OUT;
* div1 (the input source alone) gives d = (GN - b OUT)/IN, IN read at the pins INP-INN (CH1's on-resistance, 0.5 kohm,
* against X's 0.3 Mohm at f_CH: 0.2 %).
* The op values are printed; the run fails on a transient-op fallback.
.include ip/kedra.spice
.include benches/common/frozen.inc
* the boost driven from the output, as in kedra
VBOP bop outp 0
VBON bon outn 0
* C_D's plates driven by the servo, as in kedra
VDSP dp dsp 0
VDSN dn dsn 0
VINCM srcn 0 {vdd/2}
VIN srcp srcn DC 0 AC 1
RSP srcp inp 1k noisy=0
RSN srcn inn 1k noisy=0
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
set wr_singlescale
set wr_vecnames
set noprintscale
noise v(o1p,o1n) vin lin 21 38k 42k 1
print all > fe_sum.txt
setplot previous
wrdata fe.txt inoise_spectrum onoise_spectrum
noise v(outp,outn) vin lin 21 38k 42k 1
print all > out_sum.txt
* amp2's own noise, referred to its input through the loop by a second input source, the 0 V source VA2 in series
* with amp2's input inside kedra_open: over 0.1 to 2 kHz and at 9 to 11 Hz. The factor from amp2's input to the
* amplifier's input is taken at 1.9 to 2.1 kHz, from the same two sources: there the frozen loop is the chopped one.
* (At 10 Hz the frozen loop is not: the gates' tunnelling conductance on GN and GP cuts its beta*A1 below a few
* tens of hertz, while in the chopped amplifier the signal sits at f_CH on the gates.)
alter @v.xopen.va2[acmag]=1
noise v(outp,outn) v.xopen.va2 lin 20 100 2k 1
print all > bb_sum.txt
noise v(outp,outn) v.xopen.va2 lin 3 9 11 1
print all > spot_sum.txt
noise v(outp,outn) v.xopen.va2 lin 3 1.9k 2.1k 1
print all > ref2_sum.txt
noise v(outp,outn) vin lin 3 1.9k 2.1k 1
print all > ref1_sum.txt
* the servo's own noise at baseband (DR31), referred through the input's own gain over each band: 0.1 to 2 kHz and
* 9 to 11 Hz with the input source VIN (the servo's H enters GN through C_D as the input does through C_S)
noise v(outp,outn) vin lin 20 100 2k 1
print all > bbin_sum.txt
noise v(outp,outn) vin lin 3 9 11 1
print all > spotin_sum.txt
* GN's divider at f_CH (see the head): amp2's source alone, then the input source alone
alter @vin[acmag]=0
ac lin 1 40k 40k
let div2_gn = v(gnp)-v(gnn)
let div2_out = v(outp)-v(outn)
wrdata div2.txt real(div2_gn) imag(div2_gn) real(div2_out) imag(div2_out)
alter @vin[acmag]=1
alter @v.xopen.va2[acmag]=0
ac lin 1 40k 40k
let div1_gn = v(gnp)-v(gnn)
let div1_out = v(outp)-v(outn)
let div1_in = v(inp)-v(inn)
wrdata div1.txt real(div1_gn) imag(div1_gn) real(div1_out) imag(div1_out) real(div1_in) imag(div1_in)
.endc
.end
