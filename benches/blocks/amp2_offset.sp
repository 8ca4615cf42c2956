* ======================================================================================================================
* amp2_offset.sp: amp2 offset over ten mismatch samples
* ======================================================================================================================
* amp2 block bench: input-referred offset over 10 fixed-seed mismatch samples (seeds 1..10) at the three corners.
* Run from the project's root:  ngspice -b benches/blocks/amp2_offset.sp
* Circuits: benches/blocks/amp2_mm_{tt,ss,ff}.cir (the kit's MOS mismatch libraries, mos_<corner>_mismatch, and
* its resistor mismatch libraries, res_<corner>_mismatch: amp2's load currents rest on matched rhigh source
* resistors; cap at the corner), each including the fixture benches/blocks/amp2_fixture.inc.
* Method: the fixture's DC unity feedback makes the output difference equal the input-referred offset (times
* A/(1+A), A > 2000).  Each sample re-reads the circuit with a new seed (setseed, then mc_source), so every
* device draws anew, the bench's two bias units included (they move NB/PB only).
* Figures, "<corner>: name = value": vos_mean_mv, vos_sigma_mv (sample standard deviation, N-1), vos_maxabs_mv,
* and cmc_sigma_mv (sigma of CMC - NB at rest: the output CM offset a unity-gain CMFB would see).
.control
set num_threads=1
osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
foreach c tt ss ff
  setplot new
  set scratch = $curplot
  let vos = vector(10)
  let cmo = vector(10)
  let run = 0
  source benches/blocks/amp2_mm_{$c}.cir
  dowhile run < 10
    set run = $&run
    let seed = run + 1
    set sd = "$&seed"
    setseed $sd
    mc_source
    op
    let s_vos = 1000*(v(outp)-v(outn))
    let s_cmc = 1000*(v(cmc)-v(nb))
    let s_idd = -1e6*i(vdda)
    echo "$c sample seed $sd: vos_mv $&s_vos  cmc-nb_mv $&s_cmc  idd_ua $&s_idd"
    let {$scratch}.vos[$run] = s_vos
    let {$scratch}.cmo[$run] = s_cmc
    setplot $scratch
    let run = run + 1
  end
  let vos_mean_mv = mean(vos)
  let vos_sigma_mv = sqrt(mean((vos - vos_mean_mv)^2)*10/9)
  let vos_maxabs_mv = vecmax(abs(vos))
  let cmc_sigma_mv = sqrt(mean((cmo - mean(cmo))^2)*10/9)
  echo "$c: vos_mean_mv = $&vos_mean_mv"
  echo "$c: vos_sigma_mv = $&vos_sigma_mv"
  echo "$c: vos_maxabs_mv = $&vos_maxabs_mv"
  echo "$c: cmc_sigma_mv = $&cmc_sigma_mv"
end
.endc
.end
