#!/bin/bash
# Flow of acq

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
[ -f "${FLOW_HOME:-}/Makefile" ] || { echo "FLOW_HOME does not hold OpenROAD-flow-scripts: '${FLOW_HOME:-}'"; exit 1; }
work=$root/build/flow
cores=${FLOW_CORES:-2}
kit_lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# Start from an empty folder
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# Run the stock flow from synthesis to the routed design
# ORFS runs its tools in the current folder, so it is started from the work folder to keep stray
# files out of FLOW_HOME.
echo "== ORFS flow of acq on $cores cores"
# The project's own make flags are dropped, so the flow runs as if started by hand.
TIMEFORMAT='%R %U %S'
{ time env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="$cores" finish \
  > "$work/flow.log" 2>&1; } 2> "$work/time.txt" || { tail -40 "$work/flow.log"; exit 1; }

# Time the routed design at each kit corner
results=$work/results/ihp-sg13g2/acq/base
mkdir -p "$work/sta"
: > "$work/clock_to_output.txt"
for corner in slow tt fast; do
  case $corner in
    slow) liberty=$kit_lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    tt) liberty=$kit_lib/sg13g2_stdcell_typ_1p20V_25C.lib ;;
    fast) liberty=$kit_lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  echo "== OpenSTA at $corner"
  CORNER=$corner LIBERTY=$liberty NETLIST=$results/6_final.v SPEF=$results/6_final.spef \
    SDC=$root/flow/acq.sdc REPORT=$work/sta/$corner.rpt CLOCK_TO_OUTPUT=$work/clock_to_output.txt \
    sta -no_init -no_splash -exit "$root/flow/timing.tcl" > "$work/sta/$corner.log" 2>&1 \
    || { cat "$work/sta/$corner.log"; exit 1; }
  grep "worst slack" "$work/sta/$corner.rpt"
done

# Record the flow's run time
read -r wall user system < "$work/time.txt"
cpu=$(awk -v u="$user" -v s="$system" 'BEGIN { printf "%.1f", u + s }')
printf "wall_s = %s\ncpu_s = %s\ncores = %s\n" "$wall" "$cpu" "$cores" > "$work/run_time.txt"
echo "== flow took $wall s wall and $cpu s CPU"
cat "$work/clock_to_output.txt"
