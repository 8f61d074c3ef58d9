#!/usr/bin/env bash
# Oravo crossings: each block's shortest bench at every crossing, outside CI
set -euo pipefail
cd "$(dirname "$0")/.."

config=benches/crossings.toml
out=${CROSSINGS_OUT:-build/crossings}
jobs=${JOBS:-4}
benches=${BENCHES:-"startup tune bufloop bias divider"}
product=${PRODUCT_CORNERS:-slow,fast_cold,fast_50c_low_supply,slow_passives_bcs,fast_passives_wcs_50c}
hot=${HOT_CORNERS:-fast,fast_low_supply,fast_passives_wcs}

case $out in
    build/?*) ;;
    *) echo "crossings: CROSSINGS_OUT must lie under build/" >&2; exit 1 ;;
esac
rm -rf "$out"
mkdir -p "$out"

# The commit and any tracked file that differs from it, so each figure can name its run
{ git rev-parse HEAD; git status --porcelain --untracked-files=no; } > "$out/commit.txt"

status=0
start=$SECONDS
echo "== $benches at $product, product netlists, $(date -u '+%Y-%m-%d %H:%M UTC')"
signoff sim "$config" $benches --corner "$product" --samples 0 -j "$jobs" \
    --out "$out/product" 2>&1 | tee "$out/product.log" || status=1

# 110 C crossings and the 110 C estimate on the copy with the varactor well diode bypassed
HOT_COPY="$out/hot" HOT_CONFIG="$config" CORNER="$hot" BENCHES="$benches" JOBS="$jobs" \
    bash benches/hot110.sh 2>&1 | tee "$out/hot.log" || status=1

echo "== crossings took $((SECONDS - start)) s; tables in $out/product/spec/table.md and $out/hot/build/runs/spec/table.md"
exit $status
