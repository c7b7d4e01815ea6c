#!/usr/bin/env bash
# Simulates the routed cfgreg16 in Icarus with the library's models and the kit's hd models:
#   tests/block/simulate.sh [TESTBENCH] [NETLIST] [FOLDER]
# Prints every failing check and the closing line "N passed, N failed", and exits non-zero on a
# failing check, a netlist or testbench that does not compile, or a run that ends early.
set -uo pipefail
cd "$(dirname "$0")/../.."

testbench=${1:-tests/block/cfgreg16_tb.v}
netlist=${2:-build/block/results/sky130hd/cfgreg16/base/6_final.v}
folder=${3:-build/block/simulation}
kit=$PDK_ROOT/$PDK/libs.ref/sky130_fd_sc_hd/verilog
mkdir -p "$folder"

for file in "$testbench" "$netlist" tests/cases/cfgreg16_patterns.hex; do
    [ -f "$file" ] || { echo "simulate: no $file" >&2; exit 1; }
done

# specify delays on, timing checks off (Icarus does not support them)
if ! iverilog -g2012 -gspecify -DFUNCTIONAL -DUNIT_DELAY=#1 -s cfgreg16_tb -o "$folder/tb.vvp" \
        "$testbench" "$netlist" verilog/bcr_*.v "$kit/primitives.v" "$kit/sky130_fd_sc_hd.v" \
        > "$folder/compile.log" 2>&1; then
    grep -v "warning" "$folder/compile.log" | head -20
    echo "simulate: the testbench and netlist do not compile" >&2
    exit 1
fi
vvp -n "$folder/tb.vvp" +patterns=tests/cases/cfgreg16_patterns.hex > "$folder/run.log" 2>&1
status=$?
grep "^FAIL" "$folder/run.log"
closing=$(grep -E "^[0-9]+ passed, [0-9]+ failed$" "$folder/run.log")
if [ $status -ne 0 ] || [ -z "$closing" ]; then
    tail -5 "$folder/run.log"
    echo "simulate: the run ended without its closing line" >&2
    exit 1
fi
echo "$closing"
[[ $closing == *" 0 failed" ]]
