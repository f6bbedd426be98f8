#!/usr/bin/env bash
# ----------------------------------------------------------------------
# decoder_tb.sh        Compile and run the decoder testbench
# ----------------------------------------------------------------------
set -euo pipefail
cells="${PDK_ROOT:?}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
work="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$work"

iverilog -g2012 -o "$work/decoder_tb.vvp" \
  rtl/decoder_tb.sv rtl/decoder.sv "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v"
vvp -n "$work/decoder_tb.vvp" | tee "$work/decoder_tb.log"

# a run that stopped early prints no totals, and one that checked
# nothing must not pass on zero failures
grep -q '^checks = [1-9][0-9]*$' "$work/decoder_tb.log"
grep -q '^failures = [0-9][0-9]*$' "$work/decoder_tb.log"
grep -q '^unknown_outputs = [0-9][0-9]*$' "$work/decoder_tb.log"
