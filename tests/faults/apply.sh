#!/usr/bin/env bash
# tests/faults/apply.sh [TOP]: every fault patch must still apply to the
# sources and must open with the words that mark it as a deliberate test bug
set -u
top=${1:-$(cd "$(dirname "$0")/../.." && pwd)}
cd "$top"
status=0
count=0
for patch in tests/faults/*.patch; do
  [ -e "$patch" ] || continue
  count=$((count + 1))
  if ! head -1 "$patch" | grep -q '^Deliberate test bug'; then
    echo "faults: FAIL $patch does not open with 'Deliberate test bug'"
    status=1
  fi
  if ! patch -p1 --dry-run --silent < "$patch" > /dev/null; then
    echo "faults: FAIL $patch no longer applies"
    status=1
  fi
done
if [ "$count" = 0 ]; then
  echo "faults: FAIL no patch under tests/faults"
  exit 1
fi
[ "$status" = 0 ] && echo "faults: $count patches apply"
exit $status
