#!/usr/bin/env bash
# Oravo 110 C estimate on a patched copy of the netlists, outside CI
set -euo pipefail
cd "$(dirname "$0")/.."

copy=${HOT_COPY:-build/hot}
config=${HOT_CONFIG:-signoff/oravo.toml}
corner=${CORNER:-fast}
jobs=${JOBS:-3}
benches=${BENCHES:-"startup tune push clock bufloop"}
netlists="build/xschem/core.spice build/extracted/core_own.spice"

for file in $config build/xschem/bias.spice build/xschem/buffer.spice build/xschem/div2.spice build/xschem/divreset.spice build/gds/core.gds $netlists; do
    [ -s "$file" ] || { echo "hot110: no $file, run make netlists layout" >&2; exit 1; }
done

# copy of the sign-off inputs, emptied first
case $copy in
    build/?*) ;;
    *) echo "hot110: HOT_COPY must lie under build/" >&2; exit 1 ;;
esac
rm -rf "$copy"
mkdir -p "$copy/build"
cp -rp signoff benches spice model coil "$copy/"
cp -rp build/xschem build/extracted build/gds "$copy/build/"
# the model and pnoise benches need the compiled model, and fail without it
[ -d build/model ] && cp -rp build/model "$copy/build/"
cp --parents "$config" "$copy/"

# The patch must tie every varactor of both netlists. One still on vss, or none
# at all, stops here rather than giving a half-patched figure.
patch -d "$copy" -p1 --no-backup-if-mismatch < benches/hot110.patch
for netlist in $netlists; do
    tied=$(grep -ciE '^xv\S* +\S+ +vtune +\S+ +vtune +sg13_hv_svaricap' "$copy/$netlist" || true)
    total=$(grep -ci 'sg13_hv_svaricap' "$copy/$netlist" || true)
    if [ "$tied" -eq 0 ] || [ "$tied" -ne "$total" ]; then
        echo "hot110: $tied of $total varactors tied to vtune in $copy/$netlist" >&2
        exit 1
    fi
done

# Extra arguments go to signoff sim, for example --at vdd=1.14.
cd "$copy"
echo "== $benches at $corner $*, varactors tied to vtune, $(date -u '+%Y-%m-%d %H:%M UTC')"
start=$SECONDS
status=0
signoff sim "$config" $benches --corner "$corner" --samples 0 -j "$jobs" "$@" \
    --out build/runs 2>&1 | tee hot110.log || status=$?
echo "== took $((SECONDS - start)) s"
exit $status
