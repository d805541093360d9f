#!/bin/sh
set -e

root=$(cd "$(dirname "$0")/../.." && pwd)
build=${BUILD_DIR:-$root/build/rtl}
mkdir -p "$build"

iverilog -g2012 -Wall -Wno-timescale -o "$build/lindrel_ctrl_tb.vvp" \
    "$root/tests/rtl/lindrel_ctrl_tb.sv" "$root"/rtl/*.sv
vvp -n "$build/lindrel_ctrl_tb.vvp"

iverilog -g2012 -Wall -Wno-timescale -o "$build/band_search_tb.vvp" \
    "$root/tests/rtl/band_search_tb.sv" "$root/rtl/band_search.sv"
vvp -n "$build/band_search_tb.vvp"

iverilog -g2012 -Wall -Wno-timescale -o "$build/reset_tb.vvp" \
    "$root/tests/rtl/reset_tb.sv" "$root"/rtl/*.sv
vvp -n "$build/reset_tb.vvp" | tee "$build/reset_tb.log"
grep -q '^reset_unknowns = 0$' "$build/reset_tb.log"

iverilog -g2012 -Wall -Wno-timescale -I "$root/benches" -o "$build/preset_tb.vvp" \
    "$root/tests/rtl/preset_tb.sv" "$root"/rtl/*.sv
vvp -n "$build/preset_tb.vvp"

# the model runs in Verilator, so the preset is checked there too
verilator --binary --timing -Wno-fatal -Wno-lint -Wno-style -I"$root/benches" \
    --Mdir "$build/preset_verilator" --top-module preset_tb -o preset_tb \
    "$root/tests/rtl/preset_tb.sv" "$root"/rtl/*.sv > "$build/preset_verilator.log"
"$build/preset_verilator/preset_tb"
