#!/usr/bin/env bash
# ======================================================================================================================
# run_pd_release.sh: the start after PD's release, once at tt, outside CI (benches/pd_release.sp)
# ======================================================================================================================
# Writes a configuration that includes signoff/kedra.toml and adds the deck as a bench (CI does not run it), runs it
# at tt_1v20_27c with the drawn core extracted, and plots it: build/pd_release_tt/ and doc/plots/pd_release_tt.png.
# Run from the project's root with the kit set (PDK=ihp-sg13g2). About 8 CPU-minutes.
set -euo pipefail
cd "$(dirname "$0")/.."
out=build/pd_release_tt
mkdir -p build
cat > build/pd_release.toml <<'TOML'
include = "signoff/kedra.toml"
[[bench]]
name = "pd_release"
deck = "benches/pd_release.sp"
post = "python3 benches/measure/pd_release.py --plot doc/plots/pd_release_tt.png"
minutes = 30
TOML
signoff sim build/pd_release.toml pd_release --corner tt_1v20_27c --out "$out"
