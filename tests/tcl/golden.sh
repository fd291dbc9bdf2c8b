#!/usr/bin/env bash
# tests/tcl/golden.sh SHELL SCRIPT: runs SCRIPT with SHELL from the top of the
# source tree and holds its output and exit code to the .ok log beside it.
# UPDATE=1 rewrites the log instead. Exit 0 when they match, 1 when they
# differ, 2 when the shell, the script or the log is missing.
set -u
top=$(cd "$(dirname "$0")/../.." && pwd)
shell=${1:-}
script=${2:-}
if [ -z "$shell" ] || ! command -v "$shell" > /dev/null; then
  echo "golden: FAIL no shell '$shell'"
  exit 2
fi
if [ ! -f "$script" ]; then
  echo "golden: FAIL no script '$script'"
  exit 2
fi
log=${script%.tcl}.ok
output=$(mktemp)
trap 'rm -f "$output"' EXIT

cd "$top"
"$shell" "$script" > "$output" 2>&1
echo "exit $?" >> "$output"

if [ "${UPDATE:-0}" = 1 ]; then
  cp "$output" "$log"
  echo "golden: wrote $log"
  exit 0
fi
if [ ! -f "$log" ]; then
  echo "golden: FAIL no log $log"
  exit 2
fi
if ! diff -u "$log" "$output"; then
  echo "golden: FAIL $script differs from $log"
  exit 1
fi
echo "golden: $script matches $log"
