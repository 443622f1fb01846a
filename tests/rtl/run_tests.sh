#!/usr/bin/env bash
# ==============================================================================
# run_tests.sh   compile and run the sequencer testbenches in Icarus
# ==============================================================================

set -euo pipefail

if [[ $# -lt 3 ]]; then
  echo "usage: $0 CELL_MODEL_DIR OUTPUT_DIR DESIGN [DEFINE]" >&2
  exit 2
fi

cells=$1
out=$2
design=$3
define=${4:+-D$4}
tests=$(cd "$(dirname "$0")" && pwd)

for file in "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v" "$design"; do
  [[ -f $file ]] || { echo "FAIL missing $file" >&2; exit 1; }
done
mkdir -p "$out"

failed=0
count=0
for bench in "$tests"/*_tb.sv; do
  name=$(basename "$bench" .sv)
  count=$((count + 1))

  # Compile
  # The kit models use ifnone on edge paths, which Icarus reports as
  # unsupported and ignores, so those lines are dropped from the output.
  if ! iverilog -g2012 $define -s "$name" -o "$out/$name.vvp" \
       "$design" "$bench" -l "$cells/sg13g2_stdcell.v" -l "$cells/sg13g2_udp.v" \
       > "$out/$name.compile.log" 2>&1; then
    grep -v "sorry: ifnone" "$out/$name.compile.log" >&2 || true
    echo "FAIL $name: compile error"
    failed=$((failed + 1))
    continue
  fi

  # Run
  status=0
  vvp -n "$out/$name.vvp" > "$out/$name.log" 2>&1 || status=$?
  grep -E "^(FAIL|FATAL|case|PASS)" "$out/$name.log" || true
  if [[ $status -ne 0 ]] || ! grep -qx "PASS $name" "$out/$name.log"; then
    echo "FAIL $name (exit $status, log $out/$name.log)"
    failed=$((failed + 1))
  fi
done

if [[ $count -eq 0 ]]; then
  echo "FAIL no testbench in $tests"
  exit 1
fi
if [[ $failed -ne 0 ]]; then
  echo "FAIL $failed of $count testbenches"
  exit 1
fi
echo "PASS $count testbenches on $(basename "$design")"
