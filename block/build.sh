#!/usr/bin/env bash
# Maps cfgreg16 onto the library, places and routes it with the installed
# OpenROAD-flow-scripts under build/block, and times the routed block at the two slow corners.
# Run from the repository root by `make block`, after the library's views and Liberty are built.
set -euo pipefail

out=build/block
results=$out/results/sky130hd/cfgreg16/base
kit=$PDK_ROOT/$PDK/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__
mkdir -p "$out"

# synthesis and the mapping count
if ! BITCALM_LIBERTY=build/lib/bitcalm_tt_025C_1v80.lib KIT_LIBERTY=${kit}tt_025C_1v80.lib \
        MAPPED=$out/cfgreg16_mapped.v yosys -q -l $out/synth.log -c block/synth.tcl > /dev/null 2>&1; then
    tail -20 $out/synth.log
    exit 1
fi
"${PYTHON:-python3}" -m bitcalm.mapping $out/cfgreg16_mapped.v build/lib/bitcalm_tt_025C_1v80.lib \
    ${kit}tt_025C_1v80.lib

# placement and routing
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$PWD/block/config.mk" WORK_HOME="$PWD/$out" \
        BITCALM_ROOT="$PWD" > $out/flow.log 2>&1; then
    tail -40 $out/flow.log
    exit 1
fi

# setup and hold slack at the slow corners, with the routed parasitics
: > $out/slow_corner.rpt
for corner in ss_100C_1v60 ss_n40C_1v60; do
    CORNER=$corner KIT_LIBERTY=${kit}$corner.lib BITCALM_LIBERTY=build/lib/bitcalm_$corner.lib \
        RESULTS=$results openroad -exit -no_splash -no_init block/slow_corner.tcl \
        > $out/slow_corner_$corner.log 2>&1
    grep -E "^(corner|worst slack|tns)" $out/slow_corner_$corner.log >> $out/slow_corner.rpt
done
if [ "$(grep -c '^worst slack' $out/slow_corner.rpt)" != 4 ]; then
    echo "block: the slow-corner timing printed no slack" >&2
    exit 1
fi
cat $out/slow_corner.rpt
