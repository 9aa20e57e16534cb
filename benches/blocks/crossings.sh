#!/usr/bin/env bash
# Runs every block bench once at each crossing of process, supply, temperature and passives that the
# specification's ranges allow beyond the locked corners. Each .lib line of a bench is replaced by the
# kit's model files for the crossing; the figures are read from the logs.
set -euo pipefail
kit=${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined
root=$(pwd)
[ -d "$kit/continuous" ] || { echo "crossings: no combined sky130 models under $kit"; exit 1; }
command -v ngspice >/dev/null || { echo "crossings: ngspice is not installed"; exit 1; }

models() {
    local process=$1 passives=$2 mismatch=$3 rescap=res_${2}__cap_${2}
    [ "$passives" = nom ] && rescap=res_typical__cap_typical
    cat <<MODELS
.param MC_MM_SWITCH=$mismatch MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include $kit/continuous/parameters_fet_$process.spice
.include $kit/continuous/parameters_res_$passives.spice
.include $kit/continuous/parameters_cap_$passives.spice
.include $kit/continuous/models_global.spice
.include $kit/continuous/models_fet.spice
.include $kit/continuous/models_bjt.spice
.include $kit/continuous/models_diodes.spice
.include $kit/continuous/models_resistors.spice
.include $kit/continuous/models_capacitors.spice
.include $kit/corners/$process.spice
.include $kit/corners/$process/specialized_cells.spice
.include $kit/rescap/$rescap.spice
.include $kit/rescap/${rescap}__lin.spice
MODELS
}

# name, process, temperature, supply, passives; names on the command line pick some of them
while read -r name process temp vdd passives; do
    if [ $# -gt 0 ] && [[ " $* " != *" $name "* ]]; then
        continue
    fi
    out=build/crossings/$name
    mkdir -p "$out"
    for bench in benches/blocks/*.sp; do
        deck=$out/$(basename "$bench")
        mismatch=0
        grep -q 'sky130.lib.spice tt_mm' "$bench" && mismatch=1
        grep -q 'sky130.lib.spice tt' "$bench" || { echo "crossings: $bench has no .lib line to replace"; exit 1; }
        awk -v models="$(models "$process" "$passives" "$mismatch")" -v temp="$temp" -v vdd="$vdd" -v root="$root" '
            /^\.lib .*sky130\.lib\.spice/ { print models; next }
            /^\.temp / { print ".temp " temp; next }
            /^\.param vdd=/ { print ".param vdd=" vdd; next }
            { gsub(/\.\.\/\.\.\//, root "/"); print }' "$bench" > "$deck"
        if (cd "$out" && timeout 600 ngspice -b "$(basename "$deck")" > "$(basename "$bench" .sp).log" 2>&1); then
            status=ran
        else
            status="FAILED (exit $?)"
        fi
        echo "$name $(basename "$bench" .sp): $status"
        grep -h -E '^[a-z_0-9]+ = |^[a-z_ ]+:|error|FAILED' "$out/$(basename "$bench" .sp).log" | grep -v '^Note' | sed 's/^/    /' | head -20
    done
done <<CROSSINGS
ss_cold_1v98 ss -40 1.98 high
ff_hot_1v62 ff 125 1.62 low
ss_cold_passives_low ss -40 1.62 low
ff_hot_passives_high ff 125 1.98 high
ss_hot_1v62 ss 125 1.62 high
ff_cold_1v98 ff -40 1.98 low
CROSSINGS
