#!/usr/bin/env bash
set -euo pipefail
liberty=$1
root=$(cd "$(dirname "$0")/../.." && pwd)
[ -f "$liberty" ] || { echo "no Liberty file $liberty"; exit 1; }

# abc hangs with a long TMPDIR
export TMPDIR=/tmp
yosys -q -p "read_verilog $root/tests/cases/designs/reset_shift.v; synth -top reset_shift; \
  dfflibmap -liberty $liberty; opt_clean; \
  select -assert-count 8 t:sky130_fd_sc_hd__dfrtp_4; select -assert-none t:\$_*DFF*"
echo "mapped reset_shift with $liberty: 8 sky130_fd_sc_hd__dfrtp_4"
