#!/usr/bin/env bash
# cases of tcl/bench/prima_tables.tcl on small tables written here
set -u
cd "$(dirname "$0")/../.."
folder=$(mktemp -d)
trap 'rm -rf "$folder"' EXIT
failures=0
fail() { echo "FAIL $1"; failures=$((failures + 1)); }

header="folder	case	net	pin	edge	path	reached	order	converged	passive_orders	passivity_ratio	moment_error	sink_moment_error	delay_error_ps	delay_share	slew_error_ps	slew_share"
rise="tests/cases/wires	line	clk	ff1:CLK	rise	tree	8	3	yes	1,2,3,4	0.0537	1.2e-14	3.1e-15	1.500	0.750	0.100	0.050"
fall="tests/cases/wires	line	clk	ff1:CLK	fall	tree	7	2	no	1,2	0.2100	4.0e-15	1.0e-15	-0.400	0.200	-0.900	0.450"
none="tests/cases/nets	mesh	clk	f2:CLK	rise	mesh	6	none	-	-	1.8000	-	-	none	inf	none	inf"
second="tests/cases/nets	mesh	clk	f3:CLK	rise	mesh	6	4	yes	4	0.9000	2.0e-13	1.0e-13	0.010	0.005	-0.020	0.010"

aweHeader="folder	case	net	pin	edge	path	ill_conditioned	candidates	order	delay_error_ps	delay_share	slew_error_ps	slew_share	q1_delay_error_ps	q1_delay_share	q1_slew_error_ps	q1_slew_share	moment_error"
aweRise="tests/cases/wires	line	clk	ff1:CLK	rise	tree	5	1,2,3	3	0.300	0.150	2.100	0.700	30.000	15.000	2.000	1.000	1e-15"
aweFall="tests/cases/wires	line	clk	ff1:CLK	fall	tree	4	1,2	2	-0.800	0.400	-0.600	0.300	-8.000	4.000	9.000	4.500	1e-15"
aweNone="tests/cases/nets	mesh	clk	f2:CLK	rise	mesh	4	-	none	none	inf	none	inf	0.100	0.050	0.100	0.050	1e-15"
aweSecond="tests/cases/nets	mesh	clk	f3:CLK	rise	mesh	5	2,3	3	0.020	0.010	-0.060	0.030	0.100	0.050	0.100	0.050	1e-15"

# the worse edge and sink of each figure, whichever comes first
for turn in first second; do
  if [ "$turn" = first ]; then
    printf '%s\n' "$header" "$rise" "$fall" "$none" "$second" > "$folder/prima.tsv"
    printf '%s\n' "$aweHeader" "$aweRise" "$aweFall" "$aweNone" "$aweSecond" > "$folder/awe.tsv"
  else
    printf '%s\n' "$header" "$fall" "$rise" "$second" "$none" > "$folder/prima.tsv"
    printf '%s\n' "$aweHeader" "$aweSecond" "$aweNone" "$aweFall" "$aweRise" > "$folder/awe.tsv"
  fi
  if ! tclsh tcl/bench/prima_tables.tcl "$folder/prima.tsv" "$folder/awe.tsv" "a test" "$folder/prima_tables.rst" \
    > /dev/null; then
    fail "two edges, $turn order: exit status"
    continue
  fi
  grep -qF '"wires/line", "clk", "ff1:CLK", "tree", "3/2", "8/7", "yes/no", "0.2100", "1.500 (0.750)", "-0.900 (0.450)", "-0.800 (0.400)", "2.100 (0.700)"' \
    "$folder/prima_tables.rst" || fail "two edges: per-sink row"
  grep -qF '"wires/line", "clk", "1", "2: 1, 3: 1", "7: 1, 8: 1", "0.2100", "1.2e-14", "1.500 (0.750)", "-0.900 (0.450)", "-0.800 (0.400)", "2.100 (0.700)"' \
    "$folder/prima_tables.rst" || fail "two edges: per-case row"
  grep -qF '"nets/mesh", "clk", "f2:CLK", "mesh", "none/-", "6/-", "-/-", "1.8000", "no model", "no model", "no model", "no model"' \
    "$folder/prima_tables.rst" || fail "no model: per-sink row"
  grep -qF '"nets/mesh", "clk", "f3:CLK", "mesh", "4/-", "6/-", "yes/-", "0.9000", "0.010 (0.005)", "-0.020 (0.010)", "0.020 (0.010)", "-0.060 (0.030)"' \
    "$folder/prima_tables.rst" || fail "second sink: per-sink row"
  grep -qF '"nets/mesh", "clk", "2", "4: 1, none: 1", "6: 2", "1.8000", "2.0e-13", "no model", "no model", "no model", "no model"' \
    "$folder/prima_tables.rst" || fail "no model: per-case row"
  grep -qF 'of a test, do not edit' "$folder/prima_tables.rst" || fail "run name"
done

# the table as docutils reads it inside a note
printf '=====\nPRIMA\n=====\n\nTables\n======\n\n.. include:: prima_tables.rst\n' > "$folder/prima.rst"
if ! command -v rst2html.py > /dev/null; then
  fail "rst2html.py not found"
elif ! rst2html.py --halt=warning "$folder/prima.rst" > /dev/null; then
  fail "rst2html.py warned"
fi

# equal shares: the greater error, whichever comes first
tie="${fall/-0.400	0.200/-1.600	0.750}"
for order in "$rise
$tie" "$tie
$rise"; do
  printf '%s\n%s\n' "$header" "$order" > "$folder/tie.tsv"
  printf '%s\n%s\n%s\n' "$aweHeader" "$aweRise" "$aweFall" > "$folder/tie_awe.tsv"
  tclsh tcl/bench/prima_tables.tcl "$folder/tie.tsv" "$folder/tie_awe.tsv" "a test" "$folder/tie.rst" > /dev/null \
    && grep -qF '"-1.600 (0.750)", "-0.900 (0.450)"' "$folder/tie.rst" || fail "equal shares"
done

# tables that do not match, garbled or missing input
printf '%s\n%s\n%s\n' "$header" "$rise" "$fall" > "$folder/prima_two.tsv"
printf '%s\n%s\n' "$aweHeader" "$aweRise" > "$folder/awe_one.tsv"
printf '%s\n%s\n%s\n%s\n' "$aweHeader" "$aweRise" "$aweFall" "$aweSecond" > "$folder/awe_three.tsv"
printf '%s\n%s\n%s\n' "$aweHeader" "$aweRise" "${aweFall/tests\/cases\/wires	line/tests/cases/wires	line2}" \
  > "$folder/awe_case.tsv"
printf '%s\n%s\n%s\n' "$aweHeader" "$aweRise" "${aweFall/tree/mesh}" > "$folder/awe_path.tsv"
printf '%s\n%s\n%s\n' "$aweHeader" "$aweRise" "${aweFall/0.400/0.4x0}" > "$folder/awe_share.tsv"
printf '%s\n%s\n%s\n' "${aweHeader/order/chosen}" "$aweRise" "$aweFall" > "$folder/awe_header.tsv"
printf '%s\n%s\n%s\n' "$aweHeader" "$aweRise" "$aweFall" > "$folder/awe_two.tsv"
for name in one three case path share header missing; do
  if tclsh tcl/bench/prima_tables.tcl "$folder/prima_two.tsv" "$folder/awe_$name.tsv" "a test" "$folder/out.rst" \
    > /dev/null 2>&1; then
    fail "awe $name input passed"
  fi
done

printf '%s\n%s\n' "$header" "$rise" > "$folder/prima_one.tsv"
printf '%s\n%s\n%s\n' "$header" "$rise" "${fall%	*}" > "$folder/prima_short.tsv"
printf '%s\n%s\n%s\n' "${header/reached/krylov}" "$rise" "$fall" > "$folder/prima_header.tsv"
printf '%s\n%s\n%s\n' "$header" "$rise" "${fall/0.2100/0.21.0}" > "$folder/prima_ratio.tsv"
printf '%s\n%s\n%s\n' "$header" "$rise" "${fall/0.2100/nan}" > "$folder/prima_nan.tsv"
printf '%s\n%s\n%s\n' "$header" "$rise" "${fall/4.0e-15/4.0e-1x}" > "$folder/prima_moment.tsv"
printf '%s\n%s\n%s\n' "$header" "$rise" "${fall/-0.400/-0,400}" > "$folder/prima_delay.tsv"
printf '%s\n%s\n%s\n' "$header" "$rise" "${fall/fall	tree/down	tree}" > "$folder/prima_edge.tsv"
printf '%s\n%s\n%s\n' "$header" "$rise" "${fall/	7	2	/	7	9	}" > "$folder/prima_order.tsv"
printf '%s\n%s\n%s\n' "$header" "$rise" "${fall/	7	2	/	1	2	}" > "$folder/prima_reached.tsv"
printf '%s\n%s\n%s\n' "$header" "$rise" "${fall/1,2	/1,3	}" > "$folder/prima_passive.tsv"
printf '%s\n%s\n%s\n' "$header" "$rise" "${fall/	no	/	maybe	}" > "$folder/prima_converged.tsv"
printf '%s\n%s\n%s\n%s\n' "$header" "$rise" "$fall" "$rise" > "$folder/prima_twice.tsv"
printf '%s\n%s\n%s\n' "$header" "$rise" "${fall/-0.400	0.200/none	inf}" > "$folder/prima_half.tsv"
printf '%s\n' "$header" > "$folder/prima_empty.tsv"
for name in one short header ratio nan moment delay edge order reached passive converged twice half empty missing; do
  if tclsh tcl/bench/prima_tables.tcl "$folder/prima_$name.tsv" "$folder/awe_two.tsv" "a test" "$folder/out.rst" \
    > /dev/null 2>&1; then
    fail "prima $name input passed"
  fi
done

# an unknown edge in both tables
printf '%s\n%s\n%s\n' "$aweHeader" "$aweRise" "${aweFall/fall	tree/down	tree}" > "$folder/awe_edge.tsv"
if tclsh tcl/bench/prima_tables.tcl "$folder/prima_edge.tsv" "$folder/awe_edge.tsv" "a test" "$folder/out.rst" \
  > /dev/null 2>&1; then
  fail "edge in both tables passed"
fi

if [ "$failures" -gt 0 ]; then
  echo "prima_tables cases: $failures failed"
  exit 1
fi
echo "prima_tables cases: all passed"
