#!/bin/bash
# usage: run_flow.sh [WORK_FOLDER]   (default $SIGNOFF_DIR)
set -u -o pipefail

here=$(cd "$(dirname "$0")" && pwd)
work=${1:-${SIGNOFF_DIR:-}}

if [[ -z $work ]]; then
  echo "run_flow: give a work folder or set SIGNOFF_DIR" >&2
  exit 2
fi
for name in FLOW_HOME PDK_ROOT; do
  if [[ -z ${!name:-} ]]; then
    echo "run_flow: $name is not set" >&2
    exit 2
  fi
done
for tool in make yosys openroad klayout python3; do
  if ! command -v "$tool" > /dev/null; then
    echo "run_flow: $tool not found" >&2
    exit 2
  fi
done

# yosys-abc hangs where TMPDIR is long
export TMPDIR=/tmp
export NUM_CORES=${NUM_CORES:-2}

mkdir -p "$work" || exit 1
work=$(cd "$work" && pwd)
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work"/flow*.log "$work"/timing_*.log

orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work")
start=$SECONDS

# rtl to gds, then the flow's own drc of the gds
if ! (cd "$work" && "${orfs[@]}" finish drc) > "$work/flow.log" 2>&1; then
  echo "run_flow: the flow stopped, see $work/flow.log" >&2
  exit 1
fi

settings=$(cd "$work" && "${orfs[@]}" -s print-RESULTS_DIR print-SLOW_LIB_FILES print-FAST_LIB_FILES 2> /dev/null)
results_dir=$(sed -n 's/^RESULTS_DIR: //p' <<< "$settings")
slow_lib=$(sed -n 's/^SLOW_LIB_FILES: //p' <<< "$settings")
fast_lib=$(sed -n 's/^FAST_LIB_FILES: //p' <<< "$settings")
for file in "$results_dir/6_final.gds" "$results_dir/6_final.odb" "$results_dir/6_final.spef" "$slow_lib" "$fast_lib"; do
  if [[ ! -s $file ]]; then
    echo "run_flow: $file is missing" >&2
    exit 1
  fi
done

# sign-off timing, one corner's liberty a session
for corner in slow fast; do
  lib=$slow_lib
  [[ $corner == fast ]] && lib=$fast_lib
  if ! (cd "$work" && TIMING_CORNER=$corner TIMING_LIB=$lib TIMING_RESULTS=$results_dir TIMING_SDC=$here/warlume_cal.sdc \
      openroad -exit -no_init -threads 1 "$here/timing.tcl") > "$work/timing_$corner.log" 2>&1; then
    echo "run_flow: timing at $corner failed, see $work/timing_$corner.log" >&2
    exit 1
  fi
done

echo "run_flow: flow and timing took $((SECONDS - start)) s" >&2
python3 -B "$here/flow_figures.py" "$work"
