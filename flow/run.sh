#!/usr/bin/env bash
# flow bench: the search through the stock OpenROAD flow, then its netlist in the testbench
set -euo pipefail

root=$(pwd)
work=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
mkdir -p "$work"

fail() {
  echo "flow: $*" >&2
  exit 1
}

# place and route from scratch, then KLayout DRC of the final GDS
rm -rf "$work/orfs"
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" SEARCH_HOME="$root"
  WORK_HOME="$work/orfs" FLOW_VARIANT=base NUM_CORES=1)
"${orfs[@]}" finish drc >"$work/orfs.log" 2>&1 || { tail -30 "$work/orfs.log" >&2; fail "OpenROAD flow failed"; }

run=$work/orfs
/usr/bin/python3 flow/reports.py "$run/logs/sky130hd/search/base/5_2_route.log" \
  "$run/reports/sky130hd/search/base/6_finish.rpt" "$run/reports/sky130hd/search/base/6_drc.lyrdb" \
  || fail "flow reports unread"

# self-checking testbench on the routed netlist with the kit's cell models
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
netlist=$run/results/sky130hd/search/base/6_final.v
test -s "$netlist" || fail "no final netlist"
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o "$work/netlist_tb.vvp" \
  "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" "$netlist" tb/search_tb.sv 2>"$work/netlist_tb.compile.log" \
  || { tail -20 "$work/netlist_tb.compile.log" >&2; fail "netlist testbench does not compile"; }
vvp -n "$work/netlist_tb.vvp" >"$work/netlist_tb.log" 2>&1 \
  || { tail -20 "$work/netlist_tb.log" >&2; fail "netlist testbench stopped with an error"; }
grep -q -E '^cases = [0-9]+$' "$work/netlist_tb.log" || fail "netlist testbench printed no cases"
sed -n -E 's/^failures = ([0-9]+)$/netlist_failures = \1/p' "$work/netlist_tb.log" | grep . \
  || fail "netlist testbench printed no failures"
