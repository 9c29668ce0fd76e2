#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# routed_png.sh    generates doc/cal_logic_routed.png from the routed GDS
# ------------------------------------------------------------------------------
# Run after flow/run.sh; the picture is kept under 150 kB.
set -euo pipefail
ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
GDS=$ROOT/build/flow/results/ihp-sg13g2/cal_logic/base/6_final.gds
OUT=${1:-$ROOT/doc/cal_logic_routed.png}

command -v klayout >/dev/null || { echo "routed_png.sh: klayout not found" >&2; exit 1; }
[[ -s $GDS ]] || { echo "routed_png.sh: no $GDS; run flow/run.sh first" >&2; exit 1; }
mkdir -p "$(dirname "$OUT")"

export QT_QPA_PLATFORM=offscreen HOME=${HOME:-/tmp}
for px in 720 600 480; do
    klayout -zz -r "$ROOT/flow/routed_png.py" -rd gds="$GDS" -rd out="$OUT" -rd px=$px
    size=$(stat -c %s "$OUT")
    (( size < 150000 )) && { echo "routed_png.sh: $OUT, $size bytes"; exit 0; }
done
echo "routed_png.sh: $OUT is $size bytes, over 150 kB" >&2
exit 1
