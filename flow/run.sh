#!/usr/bin/env bash
set -uo pipefail

fail() { echo "flow: $*" >&2; exit 1; }

# the detailed router's last count, which the DRC report must list as many times
route_violations() {
  local log=$1 rpt=$2 count listed
  [[ -s $log ]] || fail "no $log"
  [[ -f $rpt ]] || fail "no $rpt"
  count=$(grep -oE 'Number of violations = [0-9]+' "$log" | tail -1 | grep -oE '[0-9]+$')
  [[ $count =~ ^[0-9]+$ ]] || fail "no violation count in $log"
  listed=$(grep -c 'violation type' "$rpt")
  (( listed == count )) || fail "$rpt lists $listed violations, $log counts $count"
  echo "$count"
}

# corner_setup_ns or corner_hold_ns, once, from corner_sta.tcl's log
corner_slack() {
  local found
  found=$(sed -n "s/^corner_$1_ns = \(-\?[0-9]\+\(\.[0-9]*\)\?\)\$/\1/p" "$2" 2>/dev/null)
  [[ -n $found && $(wc -l <<<"$found") -eq 1 ]] || fail "no single $1 slack in $2"
  echo "$found"
}

# the smaller of two slacks; an empty first one gives the second
lesser() {
  awk -v a="$1" -v b="$2" 'BEGIN {print (a == "" || b + 0 < a + 0) ? b : a}'
}

main() {
  root=$(cd "$(dirname "$0")/.." && pwd)
  out=${SIGNOFF_DIR:-$root/build/flow}
  rtl=${COUNTER_RTL:-$root/rtl/ramp_counter.sv}
  PDK_ROOT=${PDK_ROOT:-/opt/pdk}
  FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
  export PDK_ROOT FLOW_HOME
  [[ -s $rtl ]] || fail "no counter RTL at $rtl"
  rtl=$(realpath "$rtl")
  [[ -n ${FLOW_HOME:-} && -f $FLOW_HOME/Makefile ]] || fail "FLOW_HOME does not hold ORFS"
  [[ -n ${PDK_ROOT:-} ]] || fail "PDK_ROOT is not set"
  command -v openroad >/dev/null || fail "openroad not on PATH"
  case $(realpath -m "$out") in "$(realpath "$FLOW_HOME")"*) fail "run folder $out is under FLOW_HOME" ;; esac

  work=$out/orfs
  rm -rf "$work"
  mkdir -p "$work"
  # yosys-abc hangs with a long TMPDIR
  export TMPDIR=/tmp

  t0=$(date +%s)
  make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    COUNTER_RTL="$rtl" finish >"$out/orfs.log" 2>&1 || { tail -20 "$out/orfs.log" >&2; fail "ORFS failed, see $out/orfs.log"; }
  echo "flow: ORFS took $(( $(date +%s) - t0 )) s"

  results=$work/results/sky130hd/ramp_counter/base
  reports=$work/reports/sky130hd/ramp_counter/base
  logs=$work/logs/sky130hd/ramp_counter/base
  [[ -s $results/6_final.odb ]] || fail "no 6_final.odb"

  cells=$(awk '$NF == "cells" && $1 ~ /^[0-9]+$/ {print $1; exit}' "$reports/synth_stat.txt" 2>/dev/null)
  [[ -n $cells ]] && echo "flow: $cells cells after synthesis"

  # route violations: the detailed router's last count in 5_2_route.log, checked against 5_route_drc.rpt
  route_log=$logs/5_2_route.log
  [[ -s $route_log ]] || fail "no $route_log"
  violations=$(route_violations "$route_log" "$reports/5_route_drc.rpt") || exit 1

  rcx=$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A
  lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd
  declare -A corner_lib=([slow]=${lib}__ss_100C_1v60.lib [fast]=${lib}__ff_n40C_1v95.lib)
  declare -A corner_rc=([slow]=$rcx.max.calibre [fast]=$rcx.min.calibre)
  setup=""
  hold=""
  for corner in slow fast; do
    dir=$out/sta_$corner
    mkdir -p "$dir"
    CORNER_LIB=${corner_lib[$corner]} CORNER_RCX=${corner_rc[$corner]} FINAL_ODB=$results/6_final.odb \
      FLOW_SDC=$root/flow/ramp_counter.sdc CORNER_OUT=$dir \
      openroad -no_init -exit "$root/flow/corner_sta.tcl" >"$dir/sta.log" 2>&1 \
      || { tail -5 "$dir/sta.log" >&2; fail "timing at $corner failed, see $dir/sta.log"; }
    s=$(corner_slack setup "$dir/sta.log") || exit 1
    h=$(corner_slack hold "$dir/sta.log") || exit 1
    echo "flow: $corner corner, worst setup slack $s ns, worst hold slack $h ns"
    setup=$(lesser "$setup" "$s")
    hold=$(lesser "$hold" "$h")
  done

  # slacks from sta_slow/ and sta_fast/ (6_final.odb, calibre RC, derated SDC); violations from 5_2_route.log
  echo "setup_slack_ns = $setup"
  echo "hold_slack_ns = $hold"
  echo "route_violations = $violations"
}

# tests source the functions alone
[[ ${BASH_SOURCE[0]} == "$0" ]] && main "$@"
