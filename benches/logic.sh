#!/usr/bin/env bash
# fusmir control logic benches in Icarus (signoff's command bench logic; rows logic_bench and logic_reset)
# benches: benches/logic_tb.sv (self-checking, around the mixer's model) and benches/reset_tb.sv, both with
#     rtl/fusmir_ctrl.sv inside model/fusmir.sv at the typical corner's parameters (model/params.svh)
# use:    bash benches/logic.sh [OUTDIR]      (default $SIGNOFF_DIR)
# prints: "failures = N", "unknown_outputs = N"
# exits:  non-zero if a compile or a run fails or a count is not printed
set -euo pipefail
out="${1:-${SIGNOFF_DIR:?give OUTDIR or set SIGNOFF_DIR}}"
mkdir -p "$out"
src=(rtl/fusmir_ctrl.sv model/fusmir.sv)
for tb in logic reset; do
  iverilog -g2012 -I model -s ${tb}_tb -o "$out/$tb.vvp" "${src[@]}" benches/${tb}_tb.sv > "$out/$tb.compile.log" 2>&1 \
    || { cat "$out/$tb.compile.log" >&2; echo "logic.sh: $tb bench does not compile" >&2; exit 1; }
  vvp -n "$out/$tb.vvp" > "$out/$tb.log" 2>&1 || { tail -20 "$out/$tb.log" >&2; echo "logic.sh: $tb bench failed to run" >&2; exit 1; }
done
grep -h -E '^(FAIL|UNKNOWN|NOT)' "$out/logic.log" "$out/reset.log" | head -20 >&2 || true   # the first 20 misses; all are in the logs
f=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$out/logic.log")
u=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$out/reset.log")
[ -n "$f" ] || { echo "logic.sh: the logic bench printed no failure count (see $out/logic.log)" >&2; exit 1; }
[ -n "$u" ] || { echo "logic.sh: the reset test printed no count (see $out/reset.log)" >&2; exit 1; }
echo "failures = $f"
echo "unknown_outputs = $u"
