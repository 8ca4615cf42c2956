# amp2's share of the 10 Hz density read ten times too high in the frozen loop

- **What failed.** The first version of the noise bench's 10 Hz figure referred amp2's devices to the input by the
  frozen bench's own gain (inoise over onoise at 9 to 11 Hz, output OUT). It read amp2_10hz_nv = 116.5 nV/rtHz at
  tt_1v20_27c, 380 at ff_1v32_70c and 30.8 at ss_1v08_0c (`signoff sim signoff/kedra.toml noise --corner C`),
  where amp2's own input noise at 10 Hz (about 500 nV/rtHz, benches/blocks/amp2_noise.sp) over A1 (about 40 through
  the capacitor network) gives about 12.
- **Cause.** An AC run of a scratch copy of the frozen deck with a 1 V AC source in series with amp2's input (tt)
  gave the gain from there to OUT as 2.37 at 1 kHz but 14.1 at 10 Hz and 69 at 1 Hz: the frozen main loop's
  beta A1 collapses below a few tens of hertz. The gates GN and GP carry the loop's feedback at baseband in the
  frozen bench, and their tunnelling conductance (tens of pA per 100 mV on Gohm nodes) turns them into a high-pass;
  it is strongly temperature dependent, hence the spread over corners. In the chopped amplifier the feedback reaches
  the gates at f_CH, where that conductance does not count.
- **Fix.** amp2's noise is now referred to its own input by a second input source, the 0 V source VA2 in series
  with amp2's input inside kedra_open (`noise ... v.xopen.va2`), and from there to the amplifier's input by the
  factor k = (VA2 -> OUT)/(VIN -> OUT) at 2 kHz, where the frozen loop is the chopped one (benches/noise.sp,
  benches/measure/noise.py). At tt it reads 12.2 with the same amp2, and k = 0.024 (1/k = 41).
