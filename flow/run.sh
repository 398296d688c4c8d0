#!/usr/bin/env bash
# Runs the kit's stock OpenROAD flow on cal_sar in a work folder of ours and prints the
# routed block's violations and its worst slack over the slow and fast corners.
set -euo pipefail

flow_dir=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$flow_dir")
work=${1:-${SIGNOFF_DIR:?give a work folder}}
mkdir -p "$work"
work=$(cd "$work" && pwd)
cd "$work"

# FLOW
# One thread keeps the detailed router's result the same from run to run.
flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work"
      NUM_CORES=1)
if ! /usr/bin/time -o flow_time.txt -f "flow cpu_user_s %U cpu_sys_s %S wall_s %e" \
     "${flow[@]}" > flow.log 2>&1; then
  tail -n 30 flow.log >&2
  echo "flow: the stock flow failed, see $work/flow.log" >&2
  exit 1
fi
cat flow_time.txt

# CHECKS ON THE ROUTED BLOCK
results="$work/results/sky130hd/cal_sar/base"
lib_files() { "${flow[@]}" --no-print-directory -s "print-$1" | sed -n "s/^$1: //p"; }
export RESULTS_DIR=$results
export SLOW_LIB_FILES=$(lib_files SLOW_LIB_FILES)
export FAST_LIB_FILES=$(lib_files FAST_LIB_FILES)
openroad -no_init -exit "$flow_dir/report.tcl" > report.log 2>&1

python3 "$root/scripts/flow_figures.py" "$work"
