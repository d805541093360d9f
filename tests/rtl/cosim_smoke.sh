#!/bin/sh
set -e

root=$(cd "$(dirname "$0")/../.." && pwd)
build=${BUILD_DIR:-$root/build/rtl}/cosim
kit=$PDK_ROOT/ihp-sg13g2
mkdir -p "$build"
cd "$build"

iverilog -g2012 -I "$root/benches" -o lindrel_ctrl_cosim.vvp \
    -P lindrel_ctrl_cosim.N_INT=27 -P lindrel_ctrl_cosim.FRAC=2254438 \
    -P lindrel_ctrl_cosim.GAIN=2408 -P lindrel_ctrl_cosim.RESIDUE=9876543 \
    -P lindrel_ctrl_cosim.BAND=8 -P lindrel_ctrl_cosim.SCALE=1 -P lindrel_ctrl_cosim.TRACKING=1 \
    "$root/benches/ctrl_cosim.sv" "$root"/rtl/*.sv

cat > .spiceinit <<END
set num_threads=1
setcs sourcepath = ( \$sourcepath $kit/libs.tech/ngspice/models $kit/libs.ref/sg13g2_stdcell/spice )
osdi '$kit/libs.tech/ngspice/osdi/psp103.osdi'
osdi '$kit/libs.tech/ngspice/osdi/psp103_nqs.osdi'
osdi '$kit/libs.tech/ngspice/osdi/r3_cmc.osdi'
osdi '$kit/libs.tech/ngspice/osdi/mosvar.osdi'
END

rm -f ctrl_state.txt cosim_smoke.dat
start=$(date +%s)
ngspice -b "$root/tests/rtl/cosim_smoke.sp" > cosim_smoke.log 2>&1 || {
    tail -20 cosim_smoke.log
    exit 1
}
echo "ngspice run took $(( $(date +%s) - start )) s"

python3 "$root/tests/rtl/cosim_check.py" cosim_smoke.dat ctrl_state.txt
