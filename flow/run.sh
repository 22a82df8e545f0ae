#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
run=${SIGNOFF_DIR:-$root/build/flow}
run=$(mkdir -p "$run" && cd "$run" && pwd)

export TCAM_ROOT=$root
export DESIGN_CONFIG=$root/flow/config.mk
export WORK_HOME=$run/orfs
export NUM_CORES=2
export TMPDIR=/tmp

for tool in make yosys openroad sta python3; do
  command -v "$tool" > /dev/null || { echo "flow: $tool is not on PATH" >&2; exit 1; }
done
for path in "$FLOW_HOME/Makefile" "$PDK_ROOT/sky130A" "$root/rtl/tcam_march.sv"; do
  [ -e "$path" ] || { echo "flow: $path is missing" >&2; exit 1; }
done

# FLOW
# Make runs in the run folder, so that nothing is written beside the flow's scripts.
rm -rf "$WORK_HOME"
mkdir -p "$WORK_HOME"
TIMEFORMAT="%R %U %S"
if ! { time (cd "$run" && make -f "$FLOW_HOME/Makefile" finish > "$run/flow.log" 2>&1); } \
        2> "$run/flow_time.txt"; then
  tail -n 40 "$run/flow.log" >&2
  echo "flow: the ORFS flow failed, see $run/flow.log" >&2
  exit 1
fi
results=$WORK_HOME/results/sky130hd/tcam_march/base

# FINAL CHECKS
(cd "$run" && openroad -no_init -no_splash -exit -threads 2 \
    -log "$run/final_antennas.log" "$root/flow/antennas.tcl" > /dev/null)

# One mode and one corner a session, each corner with its own view from config.mk
for corner in slow fast; do
  name=${corner^^}_LIB_FILES
  lib=$(cd "$run" && make --no-print-directory -f "$FLOW_HOME/Makefile" "print-$name" | sed -n "s/^$name: //p")
  [ -f "$lib" ] || { echo "flow: no $corner Liberty view ($lib)" >&2; exit 1; }
  for mode in normal at_speed; do
    (cd "$run" && STA_LIB=$lib STA_RESULTS=$results STA_MODE=$mode \
        sta -no_init -no_splash -exit "$root/flow/sta.tcl" > "$run/sta_${mode}_$corner.log" 2>&1)
  done
done

python3 "$root/flow/results.py" "$run"
