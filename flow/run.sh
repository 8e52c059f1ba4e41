#!/usr/bin/env bash
# convclock_logic through the stock OpenROAD flow, then its figures from the flow's reports.
# The flow's own `make lvs` fails as installed, so it is not run here.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow

export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PYTHON_EXE=${PYTHON_EXE:-$(command -v python3)}
threads=${FLOW_THREADS:-3}

# KLayout and OpenROAD keep settings under HOME, which CI leaves empty
if [ -z "${HOME:-}" ] || [ ! -w "${HOME:-/nonexistent}" ]; then
    export HOME=$work/home
fi

rm -rf "$work"
mkdir -p "$work" "$HOME"
cd "$work"

start=$(date +%s)
echo "flow: started on $threads threads" >&2
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES="$threads" finish drc > "$work/flow.log" 2>&1 || {
    tail -n 40 "$work/flow.log" >&2
    echo "flow: the OpenROAD flow failed; build/flow/flow.log has the whole log" >&2
    exit 1
}
echo "# flow took $(( $(date +%s) - start )) s on $threads threads" >&2

cd "$root"
design=ihp-sg13g2/convclock_logic/base
env PYTHONPATH="$root/model" "$root/.venv/bin/python" -m convclock.flow "$work/reports/$design" "$work/logs/$design"

# CPU of this shell and every child it reaped, the flow's tools included. times must run in
# this shell, because in a pipe it reports only the subshell.
times > "$work/times.txt"
awk '{ for (i = 1; i <= NF; i++) { split($i, part, "m"); total += part[1] * 60 + part[2] } }
    END { printf "flow_cpu_s = %.1f\n", total }' "$work/times.txt"
