#!/bin/sh
# Limited BSIM-CMG: the kit's Verilog-A with devices/bsimcmg-limit.patch, compiled by OpenVAF
#
#     sh devices/build.sh [OUT]        OUT defaults to build/osdi/bsimcmg.osdi
#
# The kit's source is copied beside OUT, patched there and compiled; nothing of the kit's
# Verilog-A is kept in the project. The module keeps its name, bsimcmg_va, so the kit's
# model cards (models/ngspice/7nm_*.pm) use it unchanged.
set -eu
: "${PDK_ROOT:?PDK_ROOT is not set: the kit's BSIM-CMG source is found through it}"
here=$(cd "$(dirname "$0")" && pwd)
out=${1:-build/osdi/bsimcmg.osdi}
src=$PDK_ROOT/asap7/bsimcmg
test -f "$src/bsimcmg.va" || { echo "build.sh: no $src/bsimcmg.va" >&2; exit 1; }
command -v openvaf >/dev/null || { echo "build.sh: openvaf is not installed" >&2; exit 1; }
command -v patch >/dev/null || { echo "build.sh: patch is not installed" >&2; exit 1; }

work=$(dirname "$out")/bsimcmg-src
rm -rf "$work" "$out"
mkdir -p "$work"
cp "$src"/*.va "$src"/*.include "$work"/
patch -s -p1 -d "$work" < "$here/bsimcmg-limit.patch"
# generic CPU: the same code on every machine; one thread
RAYON_NUM_THREADS=1 openvaf --target_cpu generic -o "$out" "$work/bsimcmg.va"
test -s "$out" || { echo "build.sh: openvaf wrote no $out" >&2; exit 1; }
