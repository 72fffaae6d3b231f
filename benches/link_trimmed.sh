#!/usr/bin/env bash
# usage: link_trimmed.sh LINK_DECK RATE_GBPS
# Runs in a signoff command bench. The co-simulated logic does not restart after
# a first analysis, so the trim procedure of the step deck and the link
# transient are two ngspice runs on the same netlist, corner and VTX.
set -euo pipefail
link_deck=$1
rate=$2
root=$PWD
cd "$SIGNOFF_DIR"

# DECKS
# Title line, the corner's models and parameters, the cells, then the deck's
# own lines. ngspice expands $ROOT in .include lines but passes d_cosim's
# sim_args on unexpanded and in lower case, so a folder named $root leads back
# to the project.
export ROOT=$root
mkdir -p '$root'
ln -sfn "$root/build" '$root/build'
write_deck() {
  local source=$1 target=$2 code=${3:-}
  {
    head -n 1 "$source"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    [ -n "$code" ] && echo ".param term_code = $code"
    tail -n +2 "$source"
  } > "$target"
}

failed() {
  grep -Eq '^(Error|ERROR)|[Ee]rror:|simulation\(s\) aborted|Timestep too small' "$1"
}

# TRIM PROCEDURE
write_deck "$root/benches/step.sp" step.sp
ngspice -b step.sp > step.log 2>&1 || { echo "step deck failed" >&2; exit 1; }
failed step.log && { echo "step deck reported an error" >&2; exit 1; }
code=$(awk '$1 == "code" && $2 == "=" { print $3 }' step.log)
case "$code" in
  ''|*[!0-9.e+]*) echo "step deck printed no termination code" >&2; exit 1 ;;
esac
code=$(printf '%.0f' "$code")
sed -n 's/^\(code\|r_s_ohm\|r_l_ohm\|r_term_ohm\) = \(.*\)/trim_\1 = \2/p' step.log

# LINK
write_deck "$root/$link_deck" link.sp "$code"
ngspice -b link.sp > link.log 2>&1 || { echo "link deck failed" >&2; exit 1; }
failed link.log && { echo "link deck reported an error" >&2; exit 1; }
grep -E '^(power_mw|cal_done_ns|code|term_code) = ' link.log
PYTHONPATH="$root/python" python3 -m butterm.link_post link.txt --rate-gbps "$rate"
