#!/usr/bin/env bash
# ==============================================================================
# seq.sh   sequencer and model logic bench in Icarus
# ==============================================================================

set -euo pipefail

out=${SIGNOFF_DIR:-build/seq}
cells=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
sources=(rtl/applmv_seq.sv model/applmv_model.sv)
params=(+params=tests/cases/model_typical.params +params_slow=tests/cases/model_slow.params)

for file in "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v" "${sources[@]}" \
            tests/seq/applmv_model_tb.sv tests/seq/applmv_reset_tb.sv \
            tests/cases/model_typical.params tests/cases/model_slow.params; do
  [[ -f $file ]] || { echo "seq: missing $file" >&2; exit 1; }
done
mkdir -p "$out"

# Compile and run one bench, then print its figure line
run() {
  local name=$1 figure=$2 status=0 lines

  # The kit models use ifnone on edge paths, which Icarus reports as
  # unsupported and ignores, so those lines are dropped from the output.
  if ! iverilog -g2012 -s "$name" -o "$out/$name.vvp" "${sources[@]}" "tests/seq/$name.sv" \
       -l "$cells/sg13g2_stdcell.v" -l "$cells/sg13g2_udp.v" > "$out/$name.compile.log" 2>&1; then
    grep -v "sorry: ifnone" "$out/$name.compile.log" >&2 || true
    echo "seq: $name does not compile" >&2
    exit 1
  fi

  vvp -n "$out/$name.vvp" "${params[@]}" < /dev/null > "$out/$name.log" 2>&1 || status=$?
  if [[ $status -ne 0 ]]; then
    grep -E "FATAL|ERROR|FAIL" "$out/$name.log" >&2 || true
    echo "seq: $name exited with $status, see $out/$name.log" >&2
    exit 1
  fi

  lines=$(grep -Ec "^$figure = [0-9]+$" "$out/$name.log" || true)
  if [[ $lines -ne 1 ]]; then
    echo "seq: $name printed $lines '$figure' lines, see $out/$name.log" >&2
    exit 1
  fi
  grep -E "^FAIL|^unknown after reset" "$out/$name.log" >&2 || true
  grep -E "^$figure = [0-9]+$" "$out/$name.log"
}

run applmv_model_tb failures
run applmv_reset_tb unknown_outputs
