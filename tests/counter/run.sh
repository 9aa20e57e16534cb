#!/bin/bash
# usage, from the project's root: tests/counter/run.sh bench|reset [RTL]
set -u

mode=${1:-}
rtl=${2:-rtl/ramp_counter.sv}
out=${SIGNOFF_DIR:-build/counter}
model=model/cicada_ramp.sv
params=tests/cases/model_tt.params

fail() {
    echo "counter $mode: $*" >&2
    exit 1
}

# the model's SQ edges fall on its turns whatever its step, and 100 ns keeps the 320 ms overflow case short
case $mode in
    bench) sources=("$rtl" "$model" tests/counter/counter_tb.sv); inputs=("$params"); figure=failures; args=(+params="$params" +step_ns=100) ;;
    reset) sources=("$rtl" tests/counter/reset_tb.sv); inputs=(); figure=unknown_outputs; args=() ;;
    *) echo "usage: tests/counter/run.sh bench|reset [RTL]" >&2; exit 1 ;;
esac

for file in "${sources[@]}" "${inputs[@]}"; do
    [ -f "$file" ] || fail "missing file $file"
done
command -v iverilog >/dev/null && command -v vvp >/dev/null || fail "iverilog or vvp not found"

mkdir -p "$out" || fail "cannot make $out"
iverilog -g2012 -o "$out/$mode.vvp" "${sources[@]}" > "$out/$mode.compile.log" 2>&1 \
    || { cat "$out/$mode.compile.log" >&2; fail "compile failed"; }
vvp -n "$out/$mode.vvp" "${args[@]}" > "$out/$mode.log" 2>&1
rc=$?
grep -v '\$finish called' "$out/$mode.log"
[ $rc -eq 0 ] || fail "simulation stopped with exit code $rc"
[ "$(grep -c "^$figure = [0-9][0-9]*\$" "$out/$mode.log")" -eq 1 ] || fail "no single '$figure = N' line in $out/$mode.log"
