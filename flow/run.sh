#!/usr/bin/env bash
# Stock OpenROAD flow on the band search, then OpenSTA at one library at a time
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
libs=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
: "${FLOW_HOME:?FLOW_HOME is not set}"

# The flow does not see changes to config.mk or the SDC, so every run starts clean
rm -rf "$work"/{logs,objects,reports,results}
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  NUM_CORES="${NUM_CORES:-2}" finish

# The flow's slacks are the worst over both libraries in one session, so setup
# is timed again at the slow library alone and hold at the fast one alone.
results=$work/results/ihp-sg13g2/oravo/base
reports=$work/reports/ihp-sg13g2/oravo/base
for corner in slow fast; do
  case $corner in
    slow) lib=$libs/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$libs/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  sta -no_init -no_splash -exit <<STA > "$reports/sta_$corner.rpt"
read_liberty $lib
read_verilog $results/6_final.v
link_design oravo_search
read_spef $results/6_final.spef
read_sdc $root/flow/constraint.sdc
set_propagated_clock [all_clocks]
puts "library $corner"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
STA
done

# cells without fill, and their area
awk '/^Cell type report/ {usage = 1} usage && /^ *Fill cell/ {fill = $3}
     usage && /^ *Total/ {print "cells = " $2 - fill; usage = 0}
     /^Design area/ {print "area_um2 = " $3}' "$work/logs/ihp-sg13g2/oravo/base/6_report.log"
python3 benches/flow.py "$work"
