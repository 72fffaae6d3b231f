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
# A clock phase given to signoff (--at clkphase=...) replaces the deck's own.
phase=${SIGNOFF_CLKPHASE:-$(sed -n 's/^\.param clkphase *= *//p' "$SIGNOFF_HEADER")}
write_deck() {
  local source=$1 target=$2 code=${3:-}
  {
    head -n 1 "$source"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    [ -n "$code" ] && echo ".param term_code = $code"
    if [ -n "$phase" ]; then
      tail -n +2 "$source" | sed "s/^\.param clkphase = .*/.param clkphase = $phase/"
    else
      tail -n +2 "$source"
    fi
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

# NOISE
# An extracted netlist is flat, with x1/n named x1_n, and the deck probes one
# net inside a sampler.
write_deck "$root/benches/noise.sp" noise.sp "$code"
if grep -q 'xs0_outa' "$SIGNOFF_NETLIST"; then sed -i 's/xrx\.xs0\./xrx.xs0_/g' noise.sp; fi
ngspice -b noise.sp > noise.log 2>&1 || { echo "noise deck failed" >&2; exit 1; }
failed noise.log && { echo "noise deck reported an error" >&2; exit 1; }
noise=$(awk '$1 == "noise_uv" && $2 == "=" { print $3 }' noise.log)
[ -n "$noise" ] || { echo "noise deck printed no total" >&2; exit 1; }
sed -n 's/^\(preamp_gain\|preamp_noise_uv\|integration_ps\|sampler_noise_uv\|sampler_input_noise_uv\|noise_uv\) = \(.*\)/noise_\1 = \2/p' noise.log

# LINK
write_deck "$root/$link_deck" link.sp "$code"
ngspice -b link.sp > link.log 2>&1 || { echo "link deck failed" >&2; exit 1; }
failed link.log && { echo "link deck reported an error" >&2; exit 1; }
grep -E '^(power_mw|cal_done_ns|code|term_code) = ' link.log
PYTHONPATH="$root/python" python3 -m butterm.link_post link.txt --rate-gbps "$rate" | tee post.log

# Half the eye over the input-referred noise, an estimate (Q of the error rate)
eye=$(awk '$1 == "eye_mv" && $2 == "=" { print $3 }' post.log)
[ -n "$eye" ] || { echo "link post printed no eye" >&2; exit 1; }
awk -v eye="$eye" -v noise="$noise" 'BEGIN { printf "eye_to_noise = %.4g\n", eye * 500 / noise }'
