#!/usr/bin/env bash
# Build the channel model run with Icarus or Verilator
set -euo pipefail
cd "$(dirname "$0")/.."

sources=(model/model_run.sv model/channel_model.sv rtl/controller.sv)
output=build/model

case "${1:-}" in
    icarus)
        mkdir -p "$output"
        echo "building $output/model_run.vvp with Icarus"
        iverilog -g2012 -I rtl -o "$output/model_run.vvp" "${sources[@]}"
        ;;
    verilator)
        mkdir -p "$output/verilator"
        echo "building $output/verilator/model_run with Verilator"
        # The comparator's delay may be zero and its decision is a nonblocking update in
        # the clock process, so both warnings are expected. No -march=native: gcc 12
        # miscompiles under it on some hosts.
        verilator --binary -j 2 -Irtl --top-module model_run -Wno-ZERODLY -Wno-INITIALDLY \
            --Mdir "$output/verilator" -o model_run "${sources[@]}"
        ;;
    *)
        echo "usage: model/build.sh icarus|verilator" >&2
        exit 2
        ;;
esac
