#!/usr/bin/env bash
# usage: benches/dac.sh
# Runs in a signoff command bench. The preamp trim DAC is swept on rx_top, and
# each sampler's own trim on the sampler cell alone, where a threshold search
# at every code is short. The sampler trim is referred to the receiver input
# through the preamp gain that the rx_top deck measures.
set -euo pipefail
root=$PWD
cd "$SIGNOFF_DIR"
source "$root/benches/command_decks.sh"

# PREAMP TRIM DAC
write_deck "$root/benches/dac.sp" dac.sp
run_deck dac
grep -E '^(preamp_gain|preamp_out_cm_v|dac_step_min_mv|dac_step_max_mv|dac_low_mv|dac_high_mv) = ' dac.log

# SAMPLER TRIMS
# at the preamp's own output common mode at this corner
out_cm=$(awk '$1 == "preamp_out_cm_v" && $2 == "=" { print $3 }' dac.log)
[ -n "$out_cm" ] || { echo "dac deck printed no output common mode" >&2; exit 1; }
write_deck "$root/benches/sampler_trim.sp" sampler_trim.sp
sed -i "s/^\.param vcm = .*/.param vcm = $out_cm/" sampler_trim.sp
run_deck sampler_trim
sed -n 's/^\(strim[01]_[a-z_]*_mv\) = /sampler_\1 = /p' sampler_trim.log

# REFERRED TO THE INPUT
awk '
  $2 != "=" { next }
  FILENAME ~ /dac.log$/ && $1 == "preamp_gain" { gain = $3 }
  FILENAME ~ /sampler_trim.log$/ && $1 ~ /^strim[01]_(step_min|step_max|range_below|range_above)_mv$/ { at_sampler[$1] = $3 }
  END {
    if (gain <= 0) { print "dac deck printed no preamp gain" > "/dev/stderr"; exit 1 }
    count = 0
    for (name in at_sampler) count++
    if (count != 8) { print "sampler_trim deck printed " count " of 8 trim figures" > "/dev/stderr"; exit 1 }
    step_max = -1e9
    range = 1e9
    for (k = 0; k <= 1; k++) {
      prefix = "strim" k "_"
      printf "%sstep_min_mv = %.4g\n", prefix, at_sampler[prefix "step_min_mv"] / gain
      step_max = at_sampler[prefix "step_max_mv"] > step_max ? at_sampler[prefix "step_max_mv"] : step_max
      range = at_sampler[prefix "range_below_mv"] < range ? at_sampler[prefix "range_below_mv"] : range
      range = at_sampler[prefix "range_above_mv"] < range ? at_sampler[prefix "range_above_mv"] : range
    }
    printf "strim_step_max_mv = %.4g\n", step_max / gain
    printf "strim_range_mv = %.4g\n", range / gain
  }' dac.log sampler_trim.log
