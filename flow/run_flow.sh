#!/usr/bin/env bash
# usage: flow/run_flow.sh RUN_FOLDER [ORFS targets]
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=${1:?usage: flow/run_flow.sh RUN_FOLDER [targets]}
shift
mkdir -p "$run"
run=$(cd "$run" && pwd)

rtl=$(make --no-print-directory -s -C "$root" -f mk/logic.mk -f - print-rtl <<'MAKE'
print-rtl:
	@echo $(LOGIC_TOP_RTL)
MAKE
)

# abc hangs with a dumb terminal and a long TMPDIR
if [ "${TERM:-dumb}" = dumb ]; then
    export TERM=xterm
fi
export TMPDIR=/tmp

export FLOW_ROOT=$root
export FLOW_RTL=$rtl
# two threads unless told otherwise: a fixed count, so that a run on another machine repeats this
# one's settings, and under signoff the flow shares the machine with the transistor benches
export NUM_CORES=${NUM_CORES:-2}

flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run")
cd "$run"

if [ $# -gt 0 ]; then
    exec "${flow[@]}" "$@"
fi

"${flow[@]}" finish

# both corners are timed again on the routed block, even if the flow was set to repair one, and
# the power is read at the typical library as well
"${flow[@]}" run RUN_SCRIPT="$root/flow/corner_report.tcl" RUN_LOG_NAME_STEM=6_corners \
    CORNERS="slow fast typical" SLOW_LIB_FILES='$(WC_NLDM_LIB_FILES)' FAST_LIB_FILES='$(BC_NLDM_LIB_FILES)' \
    TYPICAL_LIB_FILES='$(TC_NLDM_LIB_FILES)'
