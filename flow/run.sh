#!/usr/bin/env bash
# adapt through the stock OpenROAD flow: flow/run.sh RUN_FOLDER
set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: flow/run.sh RUN_FOLDER" >&2
    exit 2
fi
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow (its flow/ folder)}"

here=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
run=$(cd "$1" && pwd)

for tool in openroad yosys klayout; do
    command -v "$tool" >/dev/null || { echo "flow: $tool is not installed" >&2; exit 1; }
done

# Every file that the flow writes goes under the run folder. WORK_HOME holds
# its logs, objects, reports and results, and make runs there. KLayout and
# Yosys keep dot files in HOME, so they get an empty one of their own, which
# also keeps a user's settings out of the flow.
mkdir -p "$run/home"
export HOME="$run/home"
cd "$run"
exec make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$here/config.mk" \
    FLOW_HOME="$FLOW_HOME" \
    WORK_HOME="$run" \
    NUM_CORES=3 \
    OPENROAD_EXE="$(command -v openroad)" \
    YOSYS_EXE="$(command -v yosys)" \
    finish
