#!/bin/sh
set -e

root=$(cd "$(dirname "$0")/.." && pwd)
build=$root/build/rtl
mkdir -p "$build"

iverilog -g2012 -o "$build/tavac_control_tb.vvp" \
  "$root/rtl/tavac_control.sv" "$root/rtl/tavac_control_tb.sv"
iverilog -g2012 -o "$build/tavac_control_reset_tb.vvp" \
  "$root/rtl/tavac_control.sv" "$root/rtl/tavac_control_reset_tb.sv"

# each bench must print its figure, or the run counts as broken
for bench in tavac_control_tb:failures tavac_control_reset_tb:reset_unknowns; do
  name=${bench%%:*}
  figure=${bench#*:}
  vvp -n "$build/$name.vvp" > "$build/$name.log"
  line=$(grep "^$figure = [0-9][0-9]*$" "$build/$name.log") || {
    cat "$build/$name.log" >&2
    echo "$name printed no $figure" >&2
    exit 1
  }
  grep -v "^$figure = " "$build/$name.log" >&2 || true
  echo "$line"
done
