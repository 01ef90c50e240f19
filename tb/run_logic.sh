#!/usr/bin/env bash
# Sequencer logic bench
set -euo pipefail
cd "$(dirname "$0")/.."

work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work"

fail() {
  echo "logic: $*"
  exit 1
}

# Check the tools and the kit's cell models
for tool in iverilog vvp yosys; do
  command -v "$tool" >/dev/null || fail "$tool is not on PATH"
done
cells=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd
models=("$cells/verilog/primitives.v" "$cells/verilog/sky130_fd_sc_hd.v")
liberty=$cells/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
for file in "${models[@]}" "$liberty"; do
  [ -f "$file" ] || fail "$file is missing"
done

# Map the RTL to kit cells for the gate-level runs, as the analog benches do
echo "logic: synthesising rtl/sequencer.sv with rtl/synth.tcl"
SEQUENCER_OUT=$work yosys -q -l "$work/synth.log" -c rtl/synth.tcl > /dev/null 2>&1 \
  || fail "yosys failed, see $work/synth.log"
grep -Eq '^ *sky130_fd_sc_hd__dlclkp_1 +clock_gate ' "$work/sequencer.v" \
  || fail "the gate-level netlist lost the clock gate"

# Compile and run one testbench, then read its summary line
run() {
  local name=$1 top=$2 figure=$3
  shift 3
  iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s "$top" -o "$work/$name.vvp" "$@" "${models[@]}" \
    > "$work/$name.compile.log" 2>&1 || { cat "$work/$name.compile.log"; fail "$name does not compile"; }
  vvp -n "$work/$name.vvp" > "$work/$name.log" 2>&1 || fail "$name did not finish, see $work/$name.log"
  grep '^FAIL' "$work/$name.log" | head -n 10 || true
  found=$(grep -E "^$figure = [0-9]+$" "$work/$name.log" | awk '{print $NF}' || true)
  [[ "$found" =~ ^[0-9]+$ ]] || fail "$name printed no single '$figure' line, see $work/$name.log"
  echo "logic: $name, $figure $found"
}

bench=(tb/sequencer_tb.sv tb/sequencer_model.sv)
reset=(tb/sequencer_reset_tb.sv)

run bench_rtl sequencer_tb failures "${bench[@]}" rtl/sequencer.sv
failures=$found
run bench_rtl_short_counts sequencer_tb failures -P sequencer_tb.START_CYCLES=10 \
  -P sequencer_tb.PRECHARGE_CYCLES=3 -P sequencer_tb.SETTLE_CYCLES=2 "${bench[@]}" rtl/sequencer.sv
failures=$((failures + found))
run bench_gates sequencer_tb failures -DGATE_LEVEL "${bench[@]}" "$work/sequencer.v"
failures=$((failures + found))

run reset_rtl sequencer_reset_tb reset_unknowns "${reset[@]}" rtl/sequencer.sv
unknowns=$found
run reset_gates sequencer_reset_tb reset_unknowns "${reset[@]}" "$work/sequencer.v"
unknowns=$((unknowns + found))

echo "failures = $failures"
echo "reset_unknowns = $unknowns"
