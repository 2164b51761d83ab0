#!/bin/sh
# stock ORFS flow of zander_sar on sky130hd, then sign-off timing of each corner alone
set -eu

root=$(pwd)
work=$root/build/flow
results=$work/results/sky130hd/zander_sar/base
reports=$work/reports/sky130hd/zander_sar/base
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
rm -rf "$work"
mkdir -p "$work"

export TMPDIR=/tmp
start=$(date +%s)
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
    > "$work/flow.log" 2>&1 || { tail -30 "$work/flow.log"; echo "flow failed, see $work/flow.log"; exit 1; }
echo "flow took $(( $(date +%s) - start )) s"

for corner in slow fast; do
    case $corner in
        slow) liberty=$lib/sky130_fd_sc_hd__ss_n40C_1v60.lib ;;
        fast) liberty=$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
    esac
    ODB=$results/6_final.odb SPEF=$results/6_final.spef SDC=$root/flow/constraint.sdc LIBERTY=$liberty \
        openroad -no_init -exit "$root/flow/sta.tcl" > "$work/sta_$corner.log" 2>&1 \
        || { tail -20 "$work/sta_$corner.log"; echo "timing of $corner failed"; exit 1; }
done

python3 "$root/flow/report.py" --drc "$reports/5_route_drc.rpt" --antenna "$reports/drt_antennas.log" \
    --route-log "$work/logs/sky130hd/zander_sar/base/5_2_route.log" --timing "$work/sta_slow.log" "$work/sta_fast.log"
