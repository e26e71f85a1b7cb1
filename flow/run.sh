#!/bin/bash
# flow/run.sh OUTDIR [REFERENCE]: rtl/fusmir_ctrl.sv through OpenROAD-flow-scripts' stock flow on ihp-sg13g2
# (flow/config.mk, flow/constraint.sdc), then sign-off timing of the routed block at the slow and the fast
# corner, one corner a session (flow/sta.tcl), then the routed netlist as SPICE, OUTDIR/fusmir_ctrl.spice
# (flow/v2spice.py). Everything is written under OUTDIR (ORFS's WORK_HOME); logs in OUTDIR/run.log.
# With REFERENCE (the netlist the transistor benches simulate, build/flow/fusmir_ctrl.spice), it fails when
# the netlist just made differs from it.
#
# stdout holds two figures, nothing else in "name = number" form:
#   worst_slack_ns = the worst setup or hold slack of the paths EN/ENDLY -> ENB/PRE over both corners (5 %
#                    cell and net derates, from flow/constraint.sdc; wires from OpenRCX on the routed layout)
#   violations     = routing DRC violations in the detailed router's final report (5_route_drc.rpt)
#                    + nets with antenna violations (check_antennas on 6_final.odb)
#                    + max slew + max capacitance + max fanout violations, at the slow and at the fast corner
# Exit non-zero when any step fails or a figure can't be read.
set -euo pipefail
[ $# -ge 1 ] && [ $# -le 2 ] || { echo "usage: flow/run.sh OUTDIR [REFERENCE]" >&2; exit 2; }
ROOT=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
OUT=$(cd "$1" && pwd)
REF=${2:+$(cd "$(dirname "$2")" && pwd)/$(basename "$2")}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
: "${PDK_ROOT:?PDK_ROOT is not set}"
LOG=$OUT/run.log
die() { echo "flow/run.sh: error: $*; see $LOG" >&2; exit 1; }
for t in make openroad yosys python3; do command -v $t >/dev/null || die "$t is not on PATH"; done

# A fresh run: ORFS tracks few of its inputs, so nothing of an earlier run is reused.
rm -rf "$OUT"/{logs,objects,reports,results} "$OUT"/sta_* "$OUT"/6_final_all.v "$OUT"/fusmir_ctrl.spice "$LOG"
R=$OUT/results/ihp-sg13g2/fusmir_ctrl/base
REP=$OUT/reports/ihp-sg13g2/fusmir_ctrl/base
SECONDS=0
(
  cd "$OUT"
  make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$ROOT/flow/config.mk" FLOW_HOME="$FLOW_HOME" \
    WORK_HOME="$OUT" FLOW_VARIANT=base NUM_CORES=1 finish
) >>"$LOG" 2>&1 || die "the ORFS flow failed"
echo "flow: ORFS synth to final report in $SECONDS s" >>"$LOG"
for f in 6_final.v 6_final.odb 6_final.spef; do [ -s "$R/$f" ] || die "the flow left no $R/$f"; done

# Sign-off timing, one corner a session.
for c in slow fast; do
  lib=$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_${c}_$( [ $c = slow ] && echo 1p08V_125C || echo 1p32V_m40C ).lib
  [ -s "$lib" ] || die "no Liberty $lib"
  ant=""; [ $c = slow ] && ant=$OUT/sta_antennas.rpt
  env STA_RESULTS="$R" STA_LIB="$lib" STA_SDC="$ROOT/flow/constraint.sdc" STA_OUT="$OUT/sta_$c.txt" \
    ${ant:+STA_ANTENNA="$ant"} openroad -no_init -exit "$ROOT/flow/sta.tcl" >"$OUT/sta_$c.log" 2>&1 || die "timing at the $c corner failed ($OUT/sta_$c.log)"
done

# Every instance of the routed design (antenna diodes are left out of 6_final.v as physical-only cells).
cat >"$OUT/sta_write_all.tcl" <<EOF
read_db $R/6_final.odb
write_verilog $OUT/6_final_all.v
EOF
openroad -no_init -exit "$OUT/sta_write_all.tcl" >>"$LOG" 2>&1 || die "writing 6_final_all.v failed"
python3 "$ROOT/flow/v2spice.py" "$R/6_final.v" "$OUT/6_final_all.v" \
  "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice" >"$OUT/sta_netlist.spice" 2>>"$LOG" \
  || die "flow/v2spice.py failed"

# The figures. A missing or unparsed value fails.
fig() {  # fig FILE KEY -> the number after KEY
  local v; v=$(awk -v k="$2" '$1 == k { print $2 }' "$1")
  [[ "$v" =~ ^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$ ]] || die "no number for $2 in $1 (read '$v')"
  echo "$v"
}
DRC_RPT=$REP/5_route_drc.rpt
[ -f "$DRC_RPT" ] || die "no detailed-routing DRC report $DRC_RPT"
drc=$(grep -c "^ *violation type" "$DRC_RPT" || true)
# The router's own count (its last "Number of violations" line) must agree with what was read from the report.
drt=$(grep -o "Number of violations = [0-9]*" "$OUT/logs/ihp-sg13g2/fusmir_ctrl/base/5_2_route.log" | tail -1 | grep -o "[0-9]*$" || true)
[ -n "$drt" ] && [ "$drt" = "$drc" ] || die "routing DRC: $drc in $DRC_RPT, the router's log says '${drt}'"
viol=$drc
slacks=()
for c in slow fast; do
  s=$(fig "$OUT/sta_$c.txt" setup); h=$(fig "$OUT/sta_$c.txt" hold)
  python3 -c "import sys; sys.exit(0 if abs($s) < 1e6 and abs($h) < 1e6 else 1)" || die "unconstrained slack at $c ($s, $h)"
  slacks+=("$s" "$h")
  for k in max_slew max_cap max_fanout; do viol=$((viol + $(fig "$OUT/sta_$c.txt" $k))); done
  echo "flow: $c corner: setup slack $s ns, hold slack $h ns, max slew $(fig "$OUT/sta_$c.txt" max_slew)," \
    "max cap $(fig "$OUT/sta_$c.txt" max_cap), max fanout $(fig "$OUT/sta_$c.txt" max_fanout)" >>"$LOG"
done
ant_n=$(fig "$OUT/sta_slow.txt" antenna)
viol=$((viol + ant_n))
echo "flow: routing DRC $drc, antenna $ant_n; whole run $SECONDS s" >>"$LOG"

# The netlist takes its name only once every figure was read (make sees no half-made target).
mv "$OUT/sta_netlist.spice" "$OUT/fusmir_ctrl.spice"
worst=$(python3 -c "import sys; print('%.4f' % min(float(x) for x in sys.argv[1:]))" "${slacks[@]}")
echo "worst_slack_ns = $worst"
echo "violations = $viol"

if [ -n "$REF" ]; then
  [ -s "$REF" ] || die "no reference netlist $REF"
  cmp -s "$OUT/fusmir_ctrl.spice" "$REF" \
    || die "the routed netlist $OUT/fusmir_ctrl.spice differs from $REF, which the transistor benches simulate (make flow)"
fi
