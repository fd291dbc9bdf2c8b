#!/usr/bin/env bash
set -euo pipefail
models=$1
root=$(cd "$(dirname "$0")/../.." && pwd)
fail() { echo "FAIL: $*" >&2; exit 1; }

buffer=$models/sky130_fd_sc_hd__clkbuf_8.v
flop=$models/sky130_fd_sc_hd__dfrtp_4.v
design=$root/tests/cases/designs/buffer_into_flop.v
for file in "$buffer" "$flop" "$design"; do
  [ -f "$file" ] || fail "no file $file"
done

# larger of the rise and fall entries of one specify path, in ps
worst_delay() {
  local file=$1 pattern=$2 line
  line=$(grep -E "$pattern" "$file") || fail "no specify line '$pattern' in $file"
  [ "$(wc -l <<< "$line")" -eq 1 ] || fail "more than one specify line '$pattern' in $file"
  [[ $line =~ =\ \(([0-9]+),\ ([0-9]+)\)\;$ ]] || fail "specify line is not two whole numbers: $line"
  echo $(( BASH_REMATCH[1] > BASH_REMATCH[2] ? BASH_REMATCH[1] : BASH_REMATCH[2] ))
}
buffer_delay=$(worst_delay "$buffer" '^\s*\(A => X\) = ')
flop_delay=$(worst_delay "$flop" '^\s*\(posedge CLK => \(Q \+: D\)\) = ')

# abc hangs with a long TMPDIR
export TMPDIR=/tmp
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# Yosys reads every Verilog delay as a string when it is not an integer and
# then times with garbage, so any warning fails the check.
no_warnings() {
  if grep -i 'warning' "$1"; then fail "Yosys warned while $2"; fi
}

# whole models, with and without power pins
for defines in "" "-DUSE_POWER_PINS"; do
  yosys -p "read_verilog -specify $defines $buffer $flop" > "$work/read.log" 2>&1 \
    || { cat "$work/read.log"; fail "Yosys could not read the models $defines"; }
  no_warnings "$work/read.log" "reading the models $defines"
done

# Yosys sta starts the primary inputs at 0 and adds the larger of the rise and
# fall entries of each specify path, so the latest arrival at q is clkbuf_8
# A to X plus dfrtp_4 CLK to Q. A dfrtp_4 clear entry above CLK to Q would take
# over the arrival at Q, and the path check below then fails.
yosys -p "read_verilog -specify -lib $buffer $flop; read_verilog $design; \
  hierarchy -check -top buffer_into_flop; sta" > "$work/sta.log" 2>&1 \
  || { cat "$work/sta.log"; fail "Yosys sta stopped"; }
no_warnings "$work/sta.log" "timing buffer_into_flop"

arrival_line=$(grep -E "^Latest arrival time in 'buffer_into_flop' is " "$work/sta.log") \
  || { cat "$work/sta.log"; fail "no arrival line from Yosys sta"; }
[[ $arrival_line =~ is\ ([0-9]+):$ ]] || fail "arrival line not understood: $arrival_line"
arrival=${BASH_REMATCH[1]}
grep -qE "^ +$arrival flop \(sky130_fd_sc_hd__dfrtp_4\.CLK->Q\)$" "$work/sta.log" \
  || { cat "$work/sta.log"; fail "the path does not end with dfrtp_4 CLK->Q at $arrival ps"; }
grep -qE "^ +$buffer_delay clock_buffer \(sky130_fd_sc_hd__clkbuf_8\.A->X\)$" "$work/sta.log" \
  || { cat "$work/sta.log"; fail "no clkbuf_8 A->X step of $buffer_delay ps on the path"; }
expected=$(( buffer_delay + flop_delay ))
[ "$arrival" -eq "$expected" ] \
  || fail "Yosys sta arrival $arrival ps, expected $buffer_delay + $flop_delay = $expected ps"
echo "Yosys sta on $models: arrival $arrival ps = clkbuf_8 A->X $buffer_delay + dfrtp_4 CLK->Q $flop_delay"
