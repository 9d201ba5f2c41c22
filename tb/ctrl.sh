#!/bin/sh
# Control logic testbenches

set -e
work="${SIGNOFF_DIR:-build/ctrl-tb}"
mkdir -p "$work"

# build the testbenches from source, the band search at two references of 5 MHz a count
echo "building the testbenches in $work"
iverilog -g2012 -Wall -Wno-timescale -o "$work/vco_ctrl_reset_tb.vvp" tb/vco_ctrl_reset_tb.sv rtl/vco_ctrl.sv
iverilog -g2012 -Wall -Wno-timescale -I tb -P vco_ctrl_tb.REF_MHZ=40.0 -P vco_ctrl_tb.WINDOW=256 \
  -o "$work/vco_ctrl_tb_40mhz.vvp" tb/vco_ctrl_tb.sv rtl/vco_ctrl.sv
iverilog -g2012 -Wall -Wno-timescale -I tb -P vco_ctrl_tb.REF_MHZ=100.0 -P vco_ctrl_tb.WINDOW=640 \
  -o "$work/vco_ctrl_tb_100mhz.vvp" tb/vco_ctrl_tb.sv rtl/vco_ctrl.sv

# run each and keep its log
for bench in vco_ctrl_reset_tb vco_ctrl_tb_40mhz vco_ctrl_tb_100mhz; do
  echo "running $bench"
  status=0
  vvp -n "$work/$bench.vvp" > "$work/$bench.log" 2>&1 || status=$?
  cat "$work/$bench.log"
  if [ "$status" -ne 0 ]; then
    echo "$bench exited with $status" >&2
    exit 1
  fi
done

# A run that stopped early has no final figure.
grep -q '^reset_unknowns = [0-9][0-9]*$' "$work/vco_ctrl_reset_tb.log" || { echo "the reset test printed no count" >&2; exit 1; }
for bench in vco_ctrl_tb_40mhz vco_ctrl_tb_100mhz; do
  grep -q '^failures = [0-9][0-9]*$' "$work/$bench.log" || { echo "$bench printed no count" >&2; exit 1; }
done
