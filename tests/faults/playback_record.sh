#!/usr/bin/env bash
# tests/faults/playback_record.sh [STAGE]: plays the V != U fault back on one
# stage at tt. A copy of the committed tree gets tests/faults/arnoldi_v_ne_u.patch
# and its own build, and runs the playback bench with the tt header and the
# clkbuf_8 netlist of the last signoff run. Its figures, report and table land
# in build/fault_playback. The faulty model is not required to miss.
set -u
top=$(cd "$(dirname "$0")/../.." && pwd)
stage=${1:-mesh_routes}
cd "$top"
run=build/signoff/wuwiredelay/spec/playback/tt
for file in $run/header.spice $run/cells.spice build/extracted/sky130_fd_sc_hd__dfrtp_4.spice; do
  if [ ! -f "$file" ]; then
    echo "fault playback: no $file; run make extract and signoff first"
    exit 2
  fi
done

# COPY
out=build/fault_playback
copy=$out/tree
rm -rf "$out"
mkdir -p "$copy/$run" "$copy/build/extracted"
git archive HEAD | tar -x -C "$copy" || exit 2
cp "$run/header.spice" "$run/cells.spice" "$copy/$run/"
cp build/extracted/*.spice "$copy/build/extracted/"
# The full-net deck does not change with the patch, so the cache serves it.
if [ -d build/cache ]; then cp -r build/cache "$copy/build/cache"; fi
if ! (cd "$copy" && patch -p1 --silent < tests/faults/arnoldi_v_ne_u.patch); then
  echo "fault playback: the patch does not apply"
  exit 2
fi

# BUILD AND BENCH
cmake -S "$copy" -B "$copy/build/cmake" -G Ninja -DCMAKE_BUILD_TYPE=Release > /dev/null || exit 2
cmake --build "$copy/build/cmake" --target wuwiredelay > /dev/null || exit 2
(cd "$copy" && build/cmake/wuwiredelay tcl/bench/playback.tcl -corner tt -vdd 1.8 -header "$run/header.spice" \
  -netlist "$run/cells.spice" -stages "$stage" -out build/bench/playback) > "$out/figures.txt" 2> "$out/progress.txt"
status=$?
for file in report.txt playback.tsv; do
  if [ -f "$copy/build/bench/playback/tt/$file" ]; then cp "$copy/build/bench/playback/tt/$file" "$out/"; fi
done
cat "$out/figures.txt"
echo "fault playback: bench exit $status, report in $out/report.txt"
