#!/bin/bash
# ORFS run of sar_logic from a clean folder, timing one corner at a time, then the three figures
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/ihp-sg13g2/sar_logic/base
: "${FLOW_HOME:?FLOW_HOME is not set}"
python=${PYTHON:-python3}

# ORFS reruns no stage for a changed SDC or setting, so every run starts empty
rm -rf "$work"
mkdir -p "$work"
cd "$root"

# flow, on two threads
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 finish \
    > "$work/flow.log" 2>&1; then
  tail -30 "$work/flow.log" >&2
  echo "flow: the ORFS run failed, see build/flow/flow.log" >&2
  exit 1
fi

# sign-off timing, one corner loaded at a time
for corner in slow fast; do
  if ! LIVTRI_CORNER=$corner LIVTRI_RESULTS=$results LIVTRI_SDC=$root/flow/constraint.sdc \
      openroad -no_init -exit -threads 1 "$root/flow/sta.tcl" > "$work/sta_$corner.log" 2>&1; then
    tail -20 "$work/sta_$corner.log" >&2
    echo "flow: OpenSTA failed at the $corner corner, see build/flow/sta_$corner.log" >&2
    exit 1
  fi
done

# CPU time of every tool run so far (children's user and system)
times > "$work/cpu.txt"
tail -1 "$work/cpu.txt" >&2

exec "$python" -m livtri.flow "$work"
