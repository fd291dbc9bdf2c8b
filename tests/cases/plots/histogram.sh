#!/usr/bin/env bash
# tests/cases/plots/histogram.sh: the Elmore histogram script on a step table
# with a sink of no delay and errors below 0%, inside and at 200%
set -eu
top=$(cd "$(dirname "$0")/../../.." && pwd)
picture=$(mktemp --suffix=.png)
trap 'rm -f "$picture"' EXIT
gnuplot -e "steps='$top/tests/cases/plots/elmore_steps.tsv'; picture='$picture'" "$top/tcl/bench/elmore_histogram.gp"
if [ "$(head -c 8 "$picture" | od -An -tx1 | tr -d ' \n')" != 89504e470d0a1a0a ]; then
  echo "histogram: FAIL no PNG written"
  exit 1
fi
echo "histogram: PNG of $(stat -c %s "$picture") bytes"
