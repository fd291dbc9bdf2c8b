#!/usr/bin/env bash
# cases of tcl/bench/awe_tables.tcl on small tables written here
set -u
cd "$(dirname "$0")/../.."
folder=$(mktemp -d)
trap 'rm -rf "$folder"' EXIT
failures=0
fail() { echo "FAIL $1"; failures=$((failures + 1)); }

header="folder	case	net	pin	edge	path	ill_conditioned	candidates	order	delay_error_ps	delay_share	slew_error_ps	slew_share	q1_delay_error_ps	q1_delay_share	q1_slew_error_ps	q1_slew_share	moment_error"
rise="tests/cases/wires	line	clk	ff1:CLK	rise	tree	5	1,2,3	3	1.500	0.750	0.100	0.050	30.000	15.000	2.000	1.000	1e-15"
fall="tests/cases/wires	line	clk	ff1:CLK	fall	tree	4	1,2	2	-0.400	0.200	-0.900	0.450	-8.000	4.000	9.000	4.500	1e-15"
none="tests/cases/nets	mesh	clk	f2:CLK	rise	mesh	4	-	none	none	inf	none	inf	0.100	0.050	0.100	0.050	1e-15"

# the worse edge of each figure, whichever comes first
for order in "$rise
$fall" "$fall
$rise"; do
  printf '%s\n%s\n%s\n' "$header" "$order" "$none" > "$folder/awe.tsv"
  if ! tclsh tcl/bench/awe_tables.tcl "$folder/awe.tsv" "a test" "$folder/out.rst" > /dev/null; then
    fail "two edges: exit status"
    continue
  fi
  grep -q '"wires/line", "clk", "ff1:CLK", tree, 5/4, 3/2, "1.500 (0.75)", "-0.900 (0.45)", "30.000 (15.00)"' "$folder/out.rst" \
    || fail "two edges: per-sink row"
  grep -q '"wires/line", "clk", 2, "2: 1, 3: 1", "4: 1, 5: 1", "1.500 (0.75)", "-0.900 (0.45)", "30.000 (15.00)", 2' "$folder/out.rst" \
    || fail "two edges: per-case row"
  grep -q '"nets/mesh", "clk", "f2:CLK", mesh, 4/-, none/-, "no model", "no model", "0.100 (0.05)"' "$folder/out.rst" \
    || fail "no model: per-sink row"
  grep -q 'of a test, do not edit' "$folder/out.rst" || fail "run name"
done

# garbled or missing input
printf '%s\n%s\n' "$header" "${rise%	*}" > "$folder/short.tsv"
printf '%s\n%s\n' "${header/case/kase}" "$rise" > "$folder/header.tsv"
printf '%s\n%s\n' "$header" "${rise/0.750/abc}" > "$folder/share.tsv"
printf '%s\n' "$header" > "$folder/empty.tsv"
for name in short header share empty missing; do
  if tclsh tcl/bench/awe_tables.tcl "$folder/$name.tsv" "a test" "$folder/$name.rst" > /dev/null 2>&1; then
    fail "$name input passed"
  fi
done

if [ "$failures" -gt 0 ]; then
  echo "awe_tables cases: $failures failed"
  exit 1
fi
echo "awe_tables cases: all passed"
