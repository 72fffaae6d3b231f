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

source "$root/benches/command_decks.sh"

# TRIM PROCEDURE
write_deck "$root/benches/step.sp" step.sp
run_deck step
code=$(awk '$1 == "code" && $2 == "=" { print $3 }' step.log)
case "$code" in
  ''|*[!0-9.e+]*) echo "step deck printed no termination code" >&2; exit 1 ;;
esac
code=$(printf '%.0f' "$code")
sed -n 's/^\(code\|r_s_ohm\|r_l_ohm\|r_term_ohm\) = \(.*\)/trim_\1 = \2/p' step.log

# NOISE
write_deck "$root/benches/noise.sp" noise.sp "$code"
flatten_probes noise.sp xs0
run_deck noise
noise=$(awk '$1 == "noise_uv" && $2 == "=" { print $3 }' noise.log)
[ -n "$noise" ] || { echo "noise deck printed no total" >&2; exit 1; }
sed -n 's/^\(preamp_gain\|preamp_noise_uv\|integration_ps\|sampler_noise_uv\|sampler_input_noise_uv\|noise_uv\) = \(.*\)/noise_\1 = \2/p' noise.log

# LINK
write_deck "$root/$link_deck" link.sp "$code"
run_deck link
grep -E '^(power_[a-z_]*mw|cal_done_ns|code|strim[01]_code|cal_fail|term_code) = ' link.log
PYTHONPATH="$root/python" python3 -m butterm.link_post link.txt --rate-gbps "$rate" | tee post.log

# Half the eye over the input-referred noise, an estimate (Q of the error rate)
eye=$(awk '$1 == "eye_mv" && $2 == "=" { print $3 }' post.log)
[ -n "$eye" ] || { echo "link post printed no eye" >&2; exit 1; }
awk -v eye="$eye" -v noise="$noise" 'BEGIN { printf "eye_to_noise = %.4g\n", eye * 500 / noise }'
