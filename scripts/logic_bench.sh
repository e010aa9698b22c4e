#!/usr/bin/env bash
# Logic testbench of the test decoder, on the RTL and on the gate-level netlist
set -u

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out=$(realpath -m "${SIGNOFF_DIR:-$root/build/logic}")
cd "$root" || exit 1

if [ -z "${PDK_ROOT:-}" ]; then
    echo "logic_bench: PDK_ROOT is not set" >&2
    exit 1
fi
models=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
mkdir -p "$out" || exit 1

# Compile and run one bench, leaving its output in $out/NAME.log
run_bench() {
    local name=$1
    shift
    rm -f "$out/$name.vvp" "$out/$name.log"
    if ! iverilog -g2012 -o "$out/$name.vvp" "$@" > "$out/$name.compile.log" 2>&1; then
        echo "$name: compile failed, see $out/$name.compile.log" >&2
        return 1
    fi
    if ! vvp -n "$out/$name.vvp" > "$out/$name.log" 2>&1; then
        echo "$name: simulation failed, see $out/$name.log" >&2
        return 1
    fi
}

# Value of the one "KEY = N" line in a bench log
read_figure() {
    local values
    values=$(sed -n "s/^$2 = \([0-9][0-9]*\)\$/\1/p" "$out/$1.log" 2> /dev/null)
    if [ "$(printf '%s' "$values" | grep -c '^')" -ne 1 ]; then
        echo "$1: no single '$2' line in $out/$1.log" >&2
        return 1
    fi
    echo "$values"
}

status=0
failures=0
unknowns=0
failures_ran=1
unknowns_ran=1

not_run() {
    status=1
    failures_ran=0
    [[ $1 == *reset ]] && unknowns_ran=0
}

# One bench: name, expected vector count, sources
check_bench() {
    local name=$1 expected=$2 vectors mismatches unknown
    shift 2
    if ! run_bench "$name" "$@" ||
        ! vectors=$(read_figure "$name" vectors) ||
        ! mismatches=$(read_figure "$name" mismatches); then
        not_run "$name"
        return
    fi
    if [ "$vectors" -ne "$expected" ]; then
        echo "$name: $vectors vectors run, $expected expected" >&2
        not_run "$name"
    fi
    failures=$((failures + mismatches))
    if [[ $name == *reset ]]; then
        if unknown=$(read_figure "$name" unknowns); then
            unknowns=$((unknowns + unknown))
            echo "$name: $vectors vectors, $mismatches mismatches, $unknown unknown output bits"
        else
            not_run "$name"
        fi
    else
        echo "$name: $vectors vectors, $mismatches mismatches"
    fi
}

# RTL
check_bench rtl_exhaustive 512 verif/test_decoder_tb.sv rtl/test_decoder.sv
check_bench rtl_reset 1002 verif/test_decoder_reset_tb.sv rtl/test_decoder.sv

# Gate level
rm -f "$out/test_decoder.v"
if TMPDIR=/tmp yosys -q -l "$out/synth.log" -c scripts/synth_decoder.tcl -- \
    "$out/test_decoder.v" rtl/test_decoder.sv > /dev/null 2>&1 &&
    [ -s "$out/test_decoder.v" ]; then
    # The kit models leave their own timescale open, so the netlist goes last.
    check_bench gate_exhaustive 512 verif/test_decoder_tb.sv \
        "$models/sg13g2_udp.v" "$models/sg13g2_stdcell.v" "$out/test_decoder.v"
    check_bench gate_reset 1002 verif/test_decoder_reset_tb.sv \
        "$models/sg13g2_udp.v" "$models/sg13g2_stdcell.v" "$out/test_decoder.v"
elif ! command -v yosys > /dev/null; then
    echo "yosys not found" >&2
    not_run gate_reset
else
    echo "synthesis failed, see $out/synth.log" >&2
    not_run gate_reset
fi

[ "$failures_ran" -eq 1 ] && echo "failures = $failures"
[ "$unknowns_ran" -eq 1 ] && echo "reset_unknowns = $unknowns"
exit "$status"
