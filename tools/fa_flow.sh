#!/usr/bin/env bash
# ==============================================================================
# fa_flow.sh   sequencer through ORFS, slack and route figures
# ==============================================================================
set -euo pipefail

: "${FLOW_HOME:?FLOW_HOME must point at the ORFS flow folder}"
: "${PDK_ROOT:?PDK_ROOT must hold sky130A}"

root=$(pwd)
work=$root/build/flow
cores=${FLOW_CORES:-2}
results=$work/results/sky130hd/fa_sequencer/base
logs=$work/logs/sky130hd/fa_sequencer/base
library=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

fail() {
  echo "fa_flow: $*" >&2
  exit 1
}

# ------------------------------------------------------------------------------
# Flow up to the routed design
# ------------------------------------------------------------------------------

# ORFS does not track its inputs, so every run starts from an empty folder.
rm -rf "$work"
mkdir -p "$work"

# A parent make's flags (-s, -j) must not reach the ORFS make.
unset MAKEFLAGS MFLAGS MAKELEVEL

start=$(date +%s)
if ! make -C "$work" -f "$FLOW_HOME/Makefile" \
    FLOW_HOME="$FLOW_HOME" WORK_HOME="$work" \
    DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES="$cores" \
    finish > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  fail "the flow stopped, see $work/flow.log"
fi
elapsed=$(( $(date +%s) - start ))
echo "flow elapsed ${elapsed} s, NUM_CORES ${cores}" | tee "$work/elapsed.txt" >&2

# ------------------------------------------------------------------------------
# Routed netlist against the RTL
# ------------------------------------------------------------------------------

# A bounded check from the all-zero state, 40 clocks deep, so that two whole
# windows are covered. Cells are read with their Liberty functions.
cat > "$work/equivalence.ys" <<EOF
read_slang $root/rtl/fa_table_pkg.sv $root/rtl/fa_sequencer.sv --top fa_sequencer
proc
flatten
rename fa_sequencer gold
design -stash gold

read_liberty -ignore_miss_func $library/sky130_fd_sc_hd__tt_025C_1v80.lib
read_verilog $results/6_final.v
hierarchy -top fa_sequencer
flatten
rename fa_sequencer gate
design -stash gate

design -copy-from gold -as gold gold
design -copy-from gate -as gate gate
async2sync
miter -equiv -flatten -make_assert -ignore_gold_x gold gate miter
hierarchy -top miter
sat -verify -prove-asserts -set-init-zero -seq 40 miter
EOF
yosys -q -l "$work/equivalence.log" "$work/equivalence.ys" > /dev/null 2>&1 \
  || fail "the routed netlist differs from the RTL, see $work/equivalence.log"

# ------------------------------------------------------------------------------
# Slack at each corner and antenna check
# ------------------------------------------------------------------------------

cat > "$work/figures.tcl" <<EOF
define_corners slow fast
read_liberty -corner slow $library/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $library/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db   $results/6_final.odb
read_sdc  $results/6_final.sdc
read_spef $results/6_final.spef

foreach corner {slow fast} {
  puts "figure setup_\$corner [sta::worst_slack -max -corner \$corner]"
  puts "figure hold_\$corner [sta::worst_slack -min -corner \$corner]"
}

# Clock to output over every output port, from the clock edge at the clk pin
# through the routed clock tree, at the constraints' port load and derates
foreach corner {slow fast} {
  foreach delay {min max} {
    set arrivals {}
    foreach port [all_outputs] {
      foreach path_end [find_timing_paths -to \$port -path_delay \$delay -corner \$corner] {
        set last [lindex [get_property \$path_end points] end]
        lappend arrivals [get_property \$last arrival]
      }
    }
    if {[llength \$arrivals] != [llength [all_outputs]]} {
      puts "no clocked path to every output at \$corner"
      exit 1
    }
    puts "figure clock_to_output_\${delay}_\$corner [tcl::mathfunc::\$delay {*}\$arrivals]"
  }
}
puts "figure antenna_nets [check_antennas -report_file $work/antennas.rpt]"
EOF
openroad -no_init -no_splash -exit "$work/figures.tcl" > "$work/figures.log" 2>&1 \
  || fail "the timing session stopped, see $work/figures.log"

figure() {
  local value
  value=$(awk -v name="$1" '$1 == "figure" && $2 == name { print $3 }' "$work/figures.log")
  [[ $value =~ ^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$ ]] || fail "no $1 in $work/figures.log"
  echo "$value"
}

setup_slow=$(figure setup_slow)
setup_fast=$(figure setup_fast)
hold_slow=$(figure hold_slow)
hold_fast=$(figure hold_fast)
antenna_nets=$(figure antenna_nets)
output_min_slow=$(figure clock_to_output_min_slow)
output_max_slow=$(figure clock_to_output_max_slow)
output_min_fast=$(figure clock_to_output_min_fast)
output_max_fast=$(figure clock_to_output_max_fast)

# ------------------------------------------------------------------------------
# Detailed-route DRC count
# ------------------------------------------------------------------------------

drc_errors=$(python3 - "$logs/5_2_route.json" <<'EOF'
import json, sys
print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))
EOF
) || fail "no DRC count in $logs/5_2_route.json"

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# An unconstrained design reports an infinite slack, which must never pass.
awk -v a="$setup_slow" -v b="$setup_fast" -v c="$hold_slow" -v d="$hold_fast" \
  'BEGIN { exit !(a < 1e3 && b < 1e3 && c < 1e3 && d < 1e3) }' \
  || fail "a corner has no constrained path"

# The names go out bare because signoff prefixes the bench's name.
awk -v a="$setup_slow" -v b="$setup_fast" 'BEGIN { printf "setup_slack_ns = %.4f\n", (a < b ? a : b) }'
awk -v a="$hold_slow" -v b="$hold_fast" 'BEGIN { printf "hold_slack_ns = %.4f\n", (a < b ? a : b) }'
echo "route_violations = $(( drc_errors + antenna_nets ))"
printf 'clock_to_output_min_slow_ns = %.4f\n' "$output_min_slow"
printf 'clock_to_output_max_slow_ns = %.4f\n' "$output_max_slow"
printf 'clock_to_output_min_fast_ns = %.4f\n' "$output_min_fast"
printf 'clock_to_output_max_fast_ns = %.4f\n' "$output_max_fast"
