#!/bin/sh
# Takes rtl/sar_ctrl.sv to a routed block: flow/run.sh [OUT], OUT defaults to build/flow.
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-build/flow}
mkdir -p "$out"
out=$(cd "$out" && pwd)

# STOCK FLOW
# Every run starts from synthesis, so that no stage is reused from an earlier run.
# Yosys's abc hangs with a long TMPDIR, so keep it short.
cd "$out"
rm -rf logs objects reports results
TMPDIR=/tmp make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$out" NUM_CORES=2 finish

# CORNER PARASITICS
# The flow extracts nominal RC only. The slow corner is timed with the kit's max rules and
# the fast one with its min rules.
results="$out/results/sky130hd/sar_ctrl/base"
rules="$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A"
cat > "$out/extract.tcl" <<TCL
read_db $results/6_final.odb
foreach corner {max min} {
  extract_parasitics -ext_model_file $rules.\$corner.calibre
  write_spef $out/sar_ctrl_\$corner.spef
}
TCL
openroad -no_init -exit "$out/extract.tcl" > "$out/extract.log" 2>&1

# PRODUCTS
cp "$results/6_final.v" "$out/sar_ctrl.v"
cp "$results/6_final.spef" "$out/sar_ctrl.spef"
cp "$results/6_final.sdc" "$out/sar_ctrl.sdc"
