#!/usr/bin/env bash
# logic bench: the search's testbench and reset test in Icarus (tb/logic.sh [RTL.sv])
set -euo pipefail

rtl=${1:-rtl/search.sv}
work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work"

fail() {
  echo "logic: $*" >&2
  exit 1
}

# Only the figure lines reach stdout, so a message of a testbench is never
# read as a figure. A run that ends before its figures fails.
simulate() {
  local name=$1
  shift
  iverilog -g2012 -o "$work/$name.vvp" "$rtl" "tb/$name.sv" 2>"$work/$name.compile.log" \
    || { cat "$work/$name.compile.log" >&2; fail "$name does not compile"; }
  vvp -n "$work/$name.vvp" >"$work/$name.log" 2>&1 \
    || { tail -20 "$work/$name.log" >&2; fail "$name stopped with an error"; }
  for figure in "$@"; do
    grep -E "^$figure = [0-9]+$" "$work/$name.log" || fail "$name printed no $figure"
  done
}

simulate search_tb failures cases
simulate reset_test unknown_outputs
