* ======================================================================================================================
* amp2_noise.sp: amp2 input-referred noise at three corners
* ======================================================================================================================
* amp2 block bench: input-referred noise density of OUTP-OUTN, at the three corners in one run.
* Run from the project's root:  ngspice -b benches/blocks/amp2_noise.sp
* Circuits: benches/blocks/amp2_{tt,ss,ff}.cir with the fixture benches/blocks/amp2_fixture.inc (operating point
* as amp2_ac.sp; VID is the differential input INP-INN).  The bench's bias units and feedback network add
* only common-mode noise (the ideal sources and B/E sources are noiseless).
* Why: in the chopped amplifier amp2's noise stays at baseband and reaches the input divided by about 40 (stage 1's
* gain through the capacitor network), so its flicker at 10 Hz counts in band (target <= 330 nV/rtHz at 10 Hz at
* every corner, so that amp2's share of the 10 Hz row stays at or under about 8.5 nV/rtHz; 1 kHz no worse than
* step 2's 163 / 149 / 186).
* Figures, "<corner>: name = value" (nV/rtHz, differential, referred to INP-INN):
*   vn10_nv, vn100_nv, vn1k_nv, vn10k_nv   densities at 10 Hz, 100 Hz, 1 kHz, 10 kHz
*   vn_rms_uv   rms over 1 Hz to 1 kHz (uV)
.control
set num_threads=1
osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
foreach c tt ss ff
  source benches/blocks/amp2_{$c}.cir
  op
  noise v(outp,outn) vid dec 20 1 10k
  setplot previous
  * points at 10^(k/20) Hz: index 20 is 10 Hz, 40 is 100 Hz, 60 is 1 kHz, 80 is 10 kHz
  let fq = real(frequency)
  let vn = inoise_spectrum
  let vn10_nv = 1e9*vn[20]
  let vn100_nv = 1e9*vn[40]
  let vn1k_nv = 1e9*vn[60]
  let vn10k_nv = 1e9*vn[80]
  * rms from 1 Hz to 1 kHz: trapezoids of the power density
  let p1k = 0
  let kk = 1
  while kk <= 60
    let p1k = p1k + 0.5*(vn[kk]^2 + vn[kk-1]^2)*(fq[kk] - fq[kk-1])
    let kk = kk + 1
  end
  let vn_rms_uv = 1e6*sqrt(p1k)
  echo "$c: vn10_nv = $&vn10_nv"
  echo "$c: vn100_nv = $&vn100_nv"
  echo "$c: vn1k_nv = $&vn1k_nv"
  echo "$c: vn10k_nv = $&vn10k_nv"
  echo "$c: vn_rms_uv = $&vn_rms_uv"
end
.endc
.end
