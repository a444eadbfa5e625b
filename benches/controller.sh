#!/usr/bin/env bash
set -u -o pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=${SIGNOFF_DIR:-$root/build/controller}
mkdir -p "$run"
status=0

# compile, run, and demand the figure line
simulate() {
    local top=$1 figure=$2
    shift 2
    if ! iverilog -g2012 -s "$top" -o "$run/$top.vvp" "$@" > "$run/$top.compile.log" 2>&1; then
        cat "$run/$top.compile.log"
        echo "controller: $top does not compile" >&2
        status=1
        return
    fi
    vvp -n "$run/$top.vvp" > "$run/$top.log" 2>&1
    local code=$?
    # signoff reads the figure under its own name, without the bench's prefix
    grep -v '\$finish called' "$run/$top.log" | sed -E "s/^controller\.$figure = /$figure = /"
    if [ "$code" -ne 0 ]; then
        echo "controller: $top stopped with exit code $code" >&2
        status=1
    fi
    if ! grep -Eq "^controller\.$figure = [0-9]+$" "$run/$top.log"; then
        echo "controller: $top printed no $figure" >&2
        status=1
    fi
}

simulate ctrl_bench failures "$root/benches/ctrl_bench.sv" "$root/rtl/ruftia_ctrl.sv" "$root/model/ruftia_model.sv"
simulate ctrl_reset reset_unknowns "$root/benches/ctrl_reset.sv" "$root/rtl/ruftia_ctrl.sv"
exit $status
