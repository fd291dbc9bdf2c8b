#!/usr/bin/env bash
# cases of tcl/bench/playback_tables.tcl on small tables written here
set -u
cd "$(dirname "$0")/../.."
folder=$(mktemp -d)
trap 'rm -rf "$folder"' EXIT
failures=0
fail() { echo "FAIL $1"; failures=$((failures + 1)); }

header="corner	stage	way	pin	edge	figure	input_slew_ps	full_ps	model_ps	share	miss	left_out"

# tt: ff2 delay is worse than ff1, and pi slew is left out with one miss
ttWorse="tt	line_met2	subckt	ff2:CLK	rise	delay	10.00	300.00	306.00	0.400	no	no"
ttBetter="tt	line_met2	subckt	ff1:CLK	rise	delay	10.00	300.00	303.00	0.200	no	no"
ttSlew="tt	line_met2	subckt	ff1:CLK	fall	slew	10.00	100.00	101.00	0.200	no	no"
ttSlewMiss="tt	line_met2	subckt	ff1:CLK	rise	slew	10.00	40.00	43.00	1.500	yes	no"
ttPi="tt	line_met2	pi	drv:X	rise	delay	10.00	200.00	201.00	0.100	no	no"
ttLeftMiss="tt	line_met2	pi	drv:X	rise	slew	10.00	219.09	206.10	1.186	yes	yes"
ttLeft="tt	line_met2	pi	drv:X	fall	slew	10.00	200.00	204.00	0.400	no	yes"

# ss: an item with no model beside a greater share
ssNone="ss	line_met2	subckt	ff1:CLK	rise	delay	10.00	none	none	none	yes	no"
ssLarge="ss	line_met2	subckt	ff2:CLK	rise	delay	282.31	400.00	460.00	3.000	yes	no"
ssSlew="ss	line_met2	subckt	ff1:CLK	rise	slew	282.31	100.00	100.50	0.100	no	no"

run() { tclsh tcl/bench/playback_tables.tcl "a test" "$@" > /dev/null; }

# the same tables whichever order the lines and files come in
for turn in first second; do
  if [ "$turn" = first ]; then
    printf '%s\n' "$header" "$ttWorse" "$ttBetter" "$ttSlew" "$ttSlewMiss" "$ttPi" "$ttLeftMiss" "$ttLeft" \
      > "$folder/tt.tsv"
    printf '%s\n' "$header" "$ssNone" "$ssLarge" "$ssSlew" > "$folder/ss.tsv"
    files=("$folder/tt.tsv" "$folder/ss.tsv")
  else
    printf '%s\n' "$header" "$ttLeft" "$ttLeftMiss" "$ttPi" "$ttSlewMiss" "$ttSlew" "$ttBetter" "$ttWorse" \
      > "$folder/tt.tsv"
    printf '%s\n' "$header" "$ssSlew" "$ssLarge" "$ssNone" > "$folder/ss.tsv"
    files=("$folder/ss.tsv" "$folder/tt.tsv")
  fi
  if ! run "$folder/$turn.rst" "${files[@]}"; then
    fail "two corners, $turn order: exit status"
    continue
  fi
  out="$folder/$turn.rst"
  grep -qF '"line_met2", "tt", "subckt", "judged", "2", "0", "0.400 (ff2:CLK rise, 10.00 ps)", "2", "1", "1.500 (ff1:CLK rise, 10.00 ps)"' \
    "$out" || fail "two corners, $turn order: tt subckt row"
  grep -qF '"line_met2", "tt", "pi", "judged", "1", "0", "0.100 (drv:X rise, 10.00 ps)", "0", "0", "-"' \
    "$out" || fail "two corners, $turn order: tt pi judged row"
  grep -qF '"line_met2", "tt", "pi", "left out", "0", "0", "-", "2", "1", "1.186 (drv:X rise, 10.00 ps)"' \
    "$out" || fail "two corners, $turn order: tt pi left-out row"
  grep -qF '"line_met2", "ss", "subckt", "judged", "2", "2", "none (ff1:CLK rise, 10.00 ps)", "1", "0", "0.100 (ff1:CLK rise, 282.31 ps)"' \
    "$out" || fail "two corners, $turn order: ss subckt row"
  [ "$(grep -c '^   "line_met2"' "$out")" = 4 ] || fail "two corners, $turn order: not 4 per-stage rows"
  grep -qF '"tt", "line_met2", "subckt", "ff1:CLK", "rise", "slew", "10.00", "40.00", "43.00", "1.500", "no"' \
    "$out" || fail "two corners, $turn order: tt subckt miss"
  grep -qF '"tt", "line_met2", "pi", "drv:X", "rise", "slew", "10.00", "219.09", "206.10", "1.186", "yes"' \
    "$out" || fail "two corners, $turn order: tt left-out miss"
  grep -qF '"ss", "line_met2", "subckt", "ff1:CLK", "rise", "delay", "10.00", "none", "none", "none", "no"' \
    "$out" || fail "two corners, $turn order: ss no-model miss"
  grep -qF '"ss", "line_met2", "subckt", "ff2:CLK", "rise", "delay", "282.31", "400.00", "460.00", "3.000", "no"' \
    "$out" || fail "two corners, $turn order: ss miss"
  [ "$(grep -c '^   "\(tt\|ss\)"' "$out")" = 4 ] || fail "two corners, $turn order: not 4 misses"
  grep -qF 'from the playback bench'"'"'s playback.tsv of a test, do not edit' "$out" || fail "run name"
done
cmp -s "$folder/first.rst" "$folder/second.rst" || fail "two corners: the output depends on the order"

# the table as docutils reads it inside a note
cp "$folder/first.rst" "$folder/playback_tables.rst"
printf '==============\nReduced models\n==============\n\nPlayback\n========\n\n.. include:: playback_tables.rst\n' \
  > "$folder/reduced.rst"
if ! command -v rst2html.py > /dev/null; then
  fail "rst2html.py not found"
elif ! rst2html.py --halt=warning "$folder/reduced.rst" > /dev/null; then
  fail "rst2html.py warned"
fi

# no miss
printf '%s\n' "$header" "$ttBetter" "$ttSlew" > "$folder/clean.tsv"
run "$folder/clean.rst" "$folder/clean.tsv" && grep -qF 'No item missed.' "$folder/clean.rst" \
  && ! grep -q 'Input slew (ps)' "$folder/clean.rst" || fail "no miss"

# the bench's own verdict: a share that rounds down to 1.000 and a model that
# is not passive both miss
rounded="tt	line_met4	subckt	ff1:CLK	rise	delay	10.00	40.00	42.00	1.000	yes	no"
nonpassive="tt	line_met4	subckt	ff2:CLK	rise	delay	10.00	300.00	301.00	0.067	yes	no"
for order in "$rounded
$nonpassive" "$nonpassive
$rounded"; do
  printf '%s\n%s\n' "$header" "$order" > "$folder/verdict.tsv"
  run "$folder/verdict.rst" "$folder/verdict.tsv" \
    && grep -qF '"line_met4", "tt", "subckt", "judged", "2", "2", "1.000 (ff1:CLK rise, 10.00 ps)", "0", "0", "-"' \
      "$folder/verdict.rst" \
    && grep -qF '"tt", "line_met4", "subckt", "ff2:CLK", "rise", "delay", "10.00", "300.00", "301.00", "0.067", "no"' \
      "$folder/verdict.rst" || fail "bench verdict"
done

# equal shares: the greater error, whichever comes first, and whether it has
# the lesser or the greater pin
for stage in line_met4 mesh_routes; do
  large="tt	$stage	subckt	ff1:CLK	rise	delay	10.00	300.00	306.00	0.400	no	no"
  small="tt	$stage	subckt	ff2:CLK	rise	delay	10.00	100.00	102.00	0.400	no	no"
  pin=ff1:CLK
  if [ $stage = mesh_routes ]; then
    large="${large/ff1:CLK/ff3:CLK}"
    pin=ff3:CLK
  fi
  for order in "$large
$small" "$small
$large"; do
    printf '%s\n%s\n' "$header" "$order" > "$folder/tie.tsv"
    run "$folder/tie.rst" "$folder/tie.tsv" \
      && grep -qF "\"$stage\", \"tt\", \"subckt\", \"judged\", \"2\", \"0\", \"0.400 ($pin rise, 10.00 ps)\", \"0\", \"0\", \"-\"" \
        "$folder/tie.rst" || fail "equal shares on $stage"
  done
done

# shares at the edge of what the written figures allow
share() { printf '%s\n%s\n' "$header" "tt	line_met2	subckt	ff1:CLK	rise	delay	10.00	$1	$2	$3	$4	no" > "$folder/share.tsv"; }
for figures in "300.00 303.00 0.2014 no" "300.00 303.00 0.1986 no" "40.00 43.00 1.505 yes" "40.00 43.00 1.495 yes" \
  "0.00 0.00 0.000 no" "-3.00 -1.00 1.000 no"; do
  share $figures
  run "$folder/share.rst" "$folder/share.tsv" || fail "share $figures refused"
done

# refusals, with the file and line named
refuse() {
  local name=$1 where=$2 status
  shift 2
  tclsh tcl/bench/playback_tables.tcl "a test" "$folder/out.rst" "$@" > /dev/null 2> "$folder/stderr"
  status=$?
  if [ "$status" != 1 ]; then
    fail "$name: exit status $status"
  elif ! grep -qF "$where" "$folder/stderr"; then
    fail "$name: message '$(cat "$folder/stderr")' does not name $where"
  fi
}
bad() {
  local name=$1 reason=$2 line=$3
  printf '%s\n%s\n%s\n' "$header" "$ttBetter" "$line" > "$folder/$name.tsv"
  refuse "$name" "$folder/$name.tsv line 3: $reason" "$folder/$name.tsv"
}

printf '%s\n\n%s\n' "$header" "$ttBetter" > "$folder/blank.tsv"
refuse blank "$folder/blank.tsv line 2: 0 fields" "$folder/blank.tsv"
refuse missing "$folder/missing.tsv" "$folder/missing.tsv"
refuse folder "$folder" "$folder"
printf '%s\n%s\n' "${header/share/error}" "$ttBetter" > "$folder/header.tsv"
refuse header "$folder/header.tsv line 1" "$folder/header.tsv"
: > "$folder/empty_file.tsv"
refuse "empty file" "$folder/empty_file.tsv line 1" "$folder/empty_file.tsv"
printf '%s\n' "$header" > "$folder/empty.tsv"
refuse "no item" "$folder/empty.tsv" "$folder/empty.tsv"

bad short "11 fields" "${ttWorse%	*}"
bad long "13 fields" "$ttWorse	no"
bad corner "corner 'xx'" "${ttWorse/tt/xx}"
bad upper "corner 'TT'" "${ttWorse/tt/TT}"
bad mixed "corner ss in a table of corner tt" "${ssSlew}"
bad way "way 'prima'" "${ttWorse/subckt/prima}"
bad edge "edge 'down'" "${ttWorse/rise/down}"
bad figure "figure 'skew'" "${ttWorse/delay/skew}"
bad left_out "left_out 'maybe'" "${ttWorse/%no/maybe}"
bad miss "miss 'maybe'" "${ttWorse/%no	no/maybe	no}"
bad miss_none "miss 'no' for an item with no share" "${ssNone/	yes	no/	no	no}"
bad miss_above "miss 'no' with share 1.500 above 1" "${ttSlewMiss/	yes	no/	no	no}"
bad stage "stage 'line met2'" "${ttWorse/line_met2/line met2}"
bad pin "pin ''" "${ttWorse/ff2:CLK/}"
bad slew_nan "input_slew_ps 'nan'" "${ttWorse/	10.00	/	nan	}"
bad slew_zero "input_slew_ps '0.00'" "${ttWorse/	10.00	/	0.00	}"
bad slew_negative "input_slew_ps '-10.00'" "${ttWorse/	10.00	/	-10.00	}"
bad full_exponent "full_ps '3e2'" "${ttWorse/300.00/3e2}"
bad full_inf "full_ps 'inf'" "${ttWorse/300.00/inf}"
bad full_octal "full_ps '0300.00'" "${ttWorse/300.00/0300.00}"
bad full_huge "full_ps '1000" "${ttWorse/300.00/1$(printf '0%.0s' $(seq 400)).00}"
bad model_comma "model_ps '306,00'" "${ttWorse/306.00/306,00}"
bad share_text "share '0.4x0'" "${ttWorse/0.400/0.4x0}"
bad share_high "share 0.4016 of full 300.00 ps" "${ttWorse/0.400/0.4016}"
bad share_low "share 0.3984 of full 300.00 ps" "${ttWorse/0.400/0.3984}"
bad share_small_bound "share 1.506 of full 40.00 ps" "${ttSlewMiss/1.500/1.506}"
bad share_sign "share -0.400 of full" "${ttWorse/0.400/-0.400}"
bad none_model "none in only some of full_ps, model_ps and share" "${ttWorse/306.00/none}"
bad none_share "none in only some of full_ps, model_ps and share" "${ttWorse/0.400/none}"
bad none_full "none in only some of full_ps, model_ps and share" "${ttWorse/	300.00	306.00	0.400/	none	306.00	none}"
bad repeated "second line of tt line_met2 subckt ff1:CLK rise delay" "$ttBetter"
bad repeated_slew "second line of tt line_met2 subckt ff1:CLK rise delay" "${ttBetter/	10.00	/	10.0	}"

printf '%s\n%s\n' "$header" "$ssSlew" > "$folder/ss_one.tsv"
printf '%s\n%s\n' "$header" "$ssNone" > "$folder/ss_two.tsv"
refuse "same corner twice" "$folder/ss_one.tsv" "$folder/ss_one.tsv" "$folder/ss_two.tsv"
refuse "same file twice" "$folder/ss_one.tsv" "$folder/ss_one.tsv" "$folder/ss_one.tsv"
refuse "good file and a missing one" "$folder/missing.tsv" "$folder/ss_one.tsv" "$folder/missing.tsv"

# usage
for arguments in "" "a_test" "a_test $folder/out.rst"; do
  # shellcheck disable=SC2086
  tclsh tcl/bench/playback_tables.tcl $arguments > /dev/null 2>&1
  status=$?
  [ "$status" = 2 ] || fail "usage with '$arguments': exit status $status"
done

if [ "$failures" -gt 0 ]; then
  echo "playback_tables cases: $failures failed"
  exit 1
fi
echo "playback_tables cases: all passed"
