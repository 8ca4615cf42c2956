#!/usr/bin/env bash
# =====================================================================================================================
# run_logic.sh: the timing logic's two Icarus benches, as figures
# =====================================================================================================================
# Compiles and runs rtl/tb/kedra_timing_tb.sv (with model/kedra.sv) and rtl/tb/kedra_reset_tb.sv in $SIGNOFF_DIR
# (build/logic when run by hand), and prints their figures as "name = number". Exits non-zero when a compile or a
# run fails, when a result line is missing or not a number, or when model/kedra.sv is missing (the logic bench is
# then still run, counts the missing model check as a failure, and its figures are printed). Failed checks are
# figures (logic_failures, reset_failures), not the exit status: a bench that ran and failed exits 0.
# Usage, from the project's root: bash rtl/run_logic.sh       (signoff: command bench "logic", no_corners)
set -u

# ---- paths -----------------------------------------------------------------------------------------------------------
root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/logic}
iverilog=${IVERILOG:-iverilog}
vvp=${VVP:-vvp}
mkdir -p "$out" || exit 1
cd "$out" || exit 1

rtl="$root/rtl/kedra_timing.sv"
chk="$root/rtl/tb/kedra_timing_chk.sv"
model="$root/model/kedra.sv"

logic_figures="logic_failures logic_checks logic_periods logic_releases logic_pre_ends logic_rrl_pairs logic_fs_starts
               logic_fs_ends logic_pd_pulses logic_pd_clock_edges
               logic_runs_cut_in_pre logic_runs_cut_near_pre_end model_failures"
model_figures="model_gain model_gain_db model_settle_dev_pct"
reset_figures="reset_failures reset_checks reset_starts reset_random_starts reset_releases reset_pre_ends
               reset_periods reset_rrl_pairs"

status=0

# ---- one bench: compile, run, check that it finished ----------------------------------------------------------------
# run_bench NAME SOURCES... ; its log is NAME.log
run_bench() {
  local name=$1
  shift
  if ! "$iverilog" -g2012 -Wall -Wno-timescale -o "$name.vvp" "$@" > "$name.compile.log" 2>&1; then
    cat "$name.compile.log" >&2
    echo "run_logic: $name does not compile" >&2
    return 1
  fi
  if ! "$vvp" -n "$name.vvp" > "$name.log" 2>&1; then
    tail -20 "$name.log" >&2
    echo "run_logic: $name ended with an error" >&2
    return 1
  fi
  if ! grep -q '\$finish called' "$name.log"; then
    echo "run_logic: $name did not reach its \$finish" >&2
    return 1
  fi
  grep '^FAIL' "$name.log" | head -10 >&2
  return 0
}

# print_figures LOG NAMES... : each "RESULT name = number" line as "name = number"; 1 if one is missing
print_figures() {
  local log=$1 bad=0 name line
  shift
  for name in "$@"; do
    line=$(grep -E "^RESULT $name = -?[0-9]+(\.[0-9]+)?$" "$log" | tail -1)
    if [ -z "$line" ]; then
      echo "run_logic: no result line '$name' in $(basename "$log")" >&2
      bad=1
    else
      echo "${line#RESULT }"
    fi
  done
  return $bad
}

# ---- logic bench (with the model) ------------------------------------------------------------------------------------
if [ -f "$model" ]; then
  run_bench logic "$rtl" "$model" "$chk" "$root/rtl/tb/kedra_timing_tb.sv" || exit 1
  print_figures logic.log $logic_figures $model_figures || status=1
else
  echo "run_logic: model/kedra.sv is missing: the model's gain check cannot run (counted as a failure)" >&2
  run_bench logic -DKEDRA_NO_MODEL "$rtl" "$chk" "$root/rtl/tb/kedra_timing_tb.sv" || exit 1
  print_figures logic.log $logic_figures || status=1
  status=1
fi

# ---- reset bench -----------------------------------------------------------------------------------------------------
run_bench reset "$rtl" "$chk" "$root/rtl/tb/kedra_reset_tb.sv" || exit 1
print_figures reset.log $reset_figures || status=1

exit $status
