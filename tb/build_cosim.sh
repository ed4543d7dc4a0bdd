#!/usr/bin/env bash
# ==============================================================================
# build_cosim.sh -- SAR logic compiled for ngspice d_cosim
# ==============================================================================
# Compile the SAR sequencer and its d_cosim wrapper for ngspice (ivlng) into
# build/cosim/wetgap_ctrl.vvp. Optional count overrides from the environment:
# N_SETTLE, N_RST, N_BIT, N_RESETTLE (clk cycles).
set -euo pipefail
cd "$(dirname "$0")/.."

if ! command -v iverilog >/dev/null 2>&1; then
    echo "build_cosim.sh: iverilog not found on PATH" >&2
    exit 1
fi
# ngspice's libvvp runs only vvp files of its own Icarus version (13 here).
echo "build_cosim.sh: $(command -v iverilog): $(iverilog -V 2>&1 | head -n 1)"

params=()
for p in N_SETTLE N_RST N_BIT N_RESETTLE; do
    if [ -n "${!p:-}" ]; then
        params+=("-Pwetgap_ctrl_cosim.$p=${!p}")
    fi
done

# wetgap_ctrl has no delays; it inherits the wrapper's 1 ns timescale.
mkdir -p build/cosim
iverilog -g2012 -Wall -Wno-timescale -s wetgap_ctrl_cosim ${params[@]+"${params[@]}"} \
    -o build/cosim/wetgap_ctrl.vvp \
    rtl/wetgap_ctrl_cosim.v rtl/wetgap_ctrl.sv
echo "build_cosim.sh: wrote build/cosim/wetgap_ctrl.vvp"
