#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}")
config=$root/flow/config.mk

# yosys-abc hangs under a long TMPDIR when TERM is unset
export TMPDIR=/tmp

flow() {
  make -f "$flow_home/Makefile" DESIGN_CONFIG="$config" NUM_CORES=2 "$@"
}

setting() {
  local line
  line=$(flow -s "print-$1" | grep "^$1: ")
  [[ -n ${line#*: } ]] || { echo "run.sh: $1 is empty" >&2; return 1; }
  echo ${line#*: }
}

# stock flow from a clean folder
mkdir -p "$work"
cd "$work"
rm -rf logs objects reports results
if ! flow finish > flow.log 2>&1; then
  tail -n 30 flow.log >&2
  echo "run.sh: flow failed, see $work/flow.log" >&2
  exit 1
fi

results=$work/$(setting RESULTS_DIR)
reports=$work/$(setting REPORTS_DIR)
logs=$work/$(setting LOG_DIR)

# one corner in each session
figure() {
  local step=$1 liberty=$2 output=$3
  FIGURES_STEP=$step FIGURES_LIBERTY=$liberty FIGURES_RESULTS=$results FIGURES_OUTPUT=$work/$output \
    FIGURES_SDC=$root/flow/erdoc_seq.sdc \
    openroad -exit -no_init -threads 2 "$root/flow/report.tcl" > "$work/${output%.rpt}.log" 2>&1 || {
      tail -n 20 "$work/${output%.rpt}.log" >&2
      echo "run.sh: $step failed" >&2
      return 1
    }
}

rm -f timing_*.rpt timing_*.log power.* antennas.*
figure timing "$(setting SLOW_LIB_FILES)" timing_slow.rpt
figure timing "$(setting FAST_LIB_FILES)" timing_fast.rpt
figure power "$(setting TYP_LIB_FILES)" power.rpt
figure antennas "" antennas.rpt

python3 "$root/flow/flow_figures.py" \
  --slow timing_slow.rpt --fast timing_fast.rpt \
  --drc "$reports/5_route_drc.rpt" --route-log "$logs/5_2_route.log" \
  --antennas antennas.log --power power.rpt
