#!/usr/bin/env bash
# ======================================================================================================================
# run_outside.sh: a deck that CI does not run, at one corner, through signoff sim
# ======================================================================================================================
# Usage, from the project's root with the kit set (PDK=ihp-sg13g2):
#   benches/run_outside.sh pd_release CORNER      the start after PD's release against the start from power-up
#                                                 (benches/pd_release.sp, the drawn core extracted; about 8 CPU-minutes);
#                                                 its plot goes to doc/plots/pd_release_tt.png at tt, to build/ elsewhere
#   benches/run_outside.sh rrl_ota_start CORNER   rrl_ota's two CM loops from nine forced starts
#                                                 (benches/blocks/rrl_ota_start.sp, schematic; about 2 CPU-minutes)
# Writes build/NAME_CORNER.toml, a configuration that includes signoff/kedra.toml and adds the deck as a bench (CI does
# not run it), and runs it into build/NAME_CORNER/; its figures are printed and kept in that folder.
set -euo pipefail
cd "$(dirname "$0")/.."
[ $# -eq 2 ] || { echo "usage: benches/run_outside.sh pd_release|rrl_ota_start CORNER" >&2; exit 2; }
name=$1 corner=$2
case "$corner" in tt_1v20_27c|ss_1v08_0c|ff_1v32_70c) ;; *) echo "run_outside.sh: unknown corner '$corner'" >&2; exit 2;; esac
flags=()
case "$name" in
  pd_release)
    deck=benches/pd_release.sp
    plot=build/pd_release_$corner.png
    [ "$corner" = tt_1v20_27c ] && plot=doc/plots/pd_release_tt.png
    post="python3 benches/measure/pd_release.py --corner $corner --plot $plot"
    minutes=30 ;;
  rrl_ota_start)
    deck=benches/blocks/rrl_ota_start.sp
    post="python3 benches/measure/rrl_start.py"
    minutes=20
    flags=(--schematic) ;;
  *) echo "run_outside.sh: unknown deck '$name' (pd_release or rrl_ota_start)" >&2; exit 2 ;;
esac
# the posts import the project's Python packages (matplotlib for the plot): the venv of make setup, as make gives it
[ -x build/venv/bin/python3 ] || { echo "run_outside.sh: no build/venv: run make setup first" >&2; exit 1; }
export PATH="$PWD/build/venv/bin:$PATH"
cat > "build/${name}_$corner.toml" <<TOML
include = "signoff/kedra.toml"
[[bench]]
name = "$name"
deck = "$deck"
post = "$post"
minutes = $minutes
TOML
signoff sim "build/${name}_$corner.toml" "$name" --corner "$corner" --out "build/${name}_$corner" "${flags[@]}"
