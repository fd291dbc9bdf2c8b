#!/usr/bin/env bash
# The golden runner on a matching log, a differing one, a missing log, a
# missing script and a missing shell, each with its own exit code.
set -u
golden=$(cd "$(dirname "$0")" && pwd)/golden.sh
folder=$(mktemp -d)
trap 'rm -rf "$folder"' EXIT
failures=0

expect() {
  local want=$1
  shift
  "$@" > "$folder/out" 2>&1
  local got=$?
  if [ "$got" != "$want" ]; then
    echo "FAIL $*: exit $got, expected $want"
    cat "$folder/out"
    failures=$((failures + 1))
  fi
}

printf 'puts first\nputs second\n' > "$folder/case.tcl"
printf 'first\nsecond\nexit 0\n' > "$folder/case.ok"
expect 0 "$golden" tclsh "$folder/case.tcl"

printf 'first\nthird\nexit 0\n' > "$folder/case.ok"
expect 1 "$golden" tclsh "$folder/case.tcl"

printf 'first\nsecond\nexit 1\n' > "$folder/case.ok"
expect 1 "$golden" tclsh "$folder/case.tcl"

printf 'puts first\nexit 3\n' > "$folder/fails.tcl"
printf 'first\nexit 3\n' > "$folder/fails.ok"
expect 0 "$golden" tclsh "$folder/fails.tcl"

rm "$folder/case.ok"
expect 2 "$golden" tclsh "$folder/case.tcl"
expect 2 "$golden" tclsh "$folder/none.tcl"
expect 2 "$golden" no_such_shell "$folder/fails.tcl"

echo "$((7 - failures)) passed, $failures failed"
exit $((failures > 0))
