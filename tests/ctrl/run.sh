#!/usr/bin/env bash
set -uo pipefail

root="$PWD"
work="${1:-${SIGNOFF_DIR:-build/ctrl}}"
read -r -a sources <<< "${CTRL_SOURCES:-rtl/bril_ctrl.sv}"
mkdir -p "$work"
work="$(cd "$work" && pwd)"

fail() {
  echo "run.sh: $*" >&2
  exit 1
}

# COMPILE
# From the working tree, because a planted fault patches a copy of the sources.
compile() {
  local top="$1"
  shift
  if ! iverilog -g2012 -Wall -s "$top" -o "$work/$top.vvp" "$@" > "$work/$top.build.log" 2>&1; then
    cat "$work/$top.build.log" >&2
    fail "$top does not compile"
  fi
}

compile ctrl_tb tests/ctrl/ctrl_tb.sv model/bril_model.sv "${sources[@]}"
compile ctrl_reset_tb tests/ctrl/ctrl_reset_tb.sv "${sources[@]}"

# RUN
# The benches stop themselves on simulated time. The time-out only catches a hung simulator.
cd "$work" || fail "no folder $work"
timeout 300 vvp -n ctrl_tb.vvp "+bril_params=$root/tests/cases/ctrl_model.txt" +bril_quiet > ctrl_tb.log 2>&1 \
  || { tail -n 40 ctrl_tb.log >&2; fail "ctrl_tb crashed or timed out"; }
timeout 300 vvp -n ctrl_reset_tb.vvp > ctrl_reset_tb.log 2>&1 \
  || { tail -n 40 ctrl_reset_tb.log >&2; fail "ctrl_reset_tb crashed or timed out"; }

# FIGURES
grep -h '^FAIL\|^STRAY\|^UNKNOWN' ctrl_tb.log ctrl_reset_tb.log | head -n 100 >&2
bench_line="$(grep '^controller bench: ' ctrl_tb.log)"
reset_line="$(grep '^reset test: ' ctrl_reset_tb.log)"
failures="$(sed -n 's/^controller bench: [0-9][0-9]* checks, \([0-9][0-9]*\) failures$/\1/p' <<< "$bench_line")"
unknown="$(sed -n 's/^reset test: [0-9][0-9]* samples, \([0-9][0-9]*\) unknown outputs$/\1/p' <<< "$reset_line")"
[[ "$failures" =~ ^[0-9]+$ ]] || fail "ctrl_tb printed no summary that reads"
[[ "$unknown" =~ ^[0-9]+$ ]] || fail "ctrl_reset_tb printed no summary that reads"

echo "$bench_line"
echo "$reset_line"
grep -h "^en sweep: " ctrl_tb.log
echo "failures = $failures"
echo "unknown_outputs = $unknown"
