#!/bin/sh
# ==============================================================================
# synth_check.sh : cell, flip-flop and latch counts of the netlist
# ==============================================================================

stat_file=$1
netlist=$2

test -s "$stat_file" || { echo "synth_check: no statistics in '$stat_file'" >&2; exit 1; }
test -s "$netlist"   || { echo "synth_check: no netlist in '$netlist'" >&2; exit 1; }

# Count lines read "<count> <area> <cell name>"
cells=$(awk 'NF == 3 && $3 == "cells" { print $1; exit }' "$stat_file")
flip_flops=$(awk 'NF == 3 && $3 ~ /^sky130_fd_sc_hd__[a-z]*df[a-z]*_[0-9]+$/ { total += $1 } END { print total + 0 }' "$stat_file")
latches=$(awk 'NF == 3 && $3 ~ /^sky130_fd_sc_hd__(dl[xr][a-z]*|s?dlclkp)_[0-9]+$/ { total += $1 } END { print total + 0 }' "$stat_file")
unknown=$(grep -c "'[bh]x\|'[bh]z" "$netlist")

case "$cells" in
  ''|*[!0-9]*) echo "synth_check: no cell count in '$stat_file'" >&2; exit 1 ;;
esac
test "$flip_flops" -gt 0 || { echo "synth_check: no flip-flops found in '$stat_file'" >&2; exit 1; }

echo "rtl.cells = $cells"
echo "rtl.flip_flops = $flip_flops"
echo "rtl.latches = $latches"
echo "rtl.unknown_drivers = $unknown"

test "$latches" -eq 0 || { echo "synth_check: latches in the netlist" >&2; exit 1; }
test "$unknown" -eq 0 || { echo "synth_check: outputs driven by x or z" >&2; exit 1; }
