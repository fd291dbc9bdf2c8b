#!/usr/bin/env bash
# tests/faults/apply.sh on a small tree: a good patch, one without its opening
# words, one that no longer applies, and none at all
set -u
here=$(cd "$(dirname "$0")" && pwd)
tree=$(mktemp -d)
trap 'rm -rf "$tree"' EXIT
failures=0

setup() {
  rm -rf "$tree"/*
  mkdir -p "$tree/src" "$tree/tests/faults"
  printf 'one\ntwo\nthree\n' > "$tree/src/a.txt"
}

good_patch() {
  printf 'Deliberate test bug: two becomes zwei.\n\n--- a/src/a.txt\n+++ b/src/a.txt\n@@ -1,3 +1,3 @@\n one\n-two\n+zwei\n three\n'
}

expect() {
  local want=$1 message=$2 output code
  output=$("$here/apply.sh" "$tree" 2>&1)
  code=$?
  if { [ "$want" = pass ] && [ $code -ne 0 ]; } || { [ "$want" = fail ] && [ $code -eq 0 ]; } ||
     ! grep -q -- "$message" <<< "$output"; then
    echo "FAIL expected $want with '$message', got exit $code: $output"
    failures=$((failures + 1))
  else
    echo "ok $want: $message"
  fi
}

setup
good_patch > "$tree/tests/faults/good.patch"
expect pass "1 patches apply"

setup
good_patch | sed 1d > "$tree/tests/faults/plain.patch"
expect fail "does not open with"

setup
good_patch | sed 's/^-two$/-deux/' > "$tree/tests/faults/stale.patch"
expect fail "no longer applies"

setup
expect fail "no patch under tests/faults"

[ $failures = 0 ] && echo "fault patch cases: all passed"
exit $failures
