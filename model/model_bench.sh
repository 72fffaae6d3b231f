#!/usr/bin/env bash
# usage: model/model_bench.sh
# Runs in a signoff command bench. The block runs that give the model its
# parameters and the transistor eye that it is held to are ngspice runs on the
# same netlists, corner and VTX, one after another in the run folder.
set -euo pipefail
root=$PWD
cd "$SIGNOFF_DIR"
source "$root/benches/command_decks.sh"
export PYTHONPATH="$root/python"
vtx=${SIGNOFF_VTX:?}
vdd=${SIGNOFF_VDD:?}

# LINE AND TERMINATION
# the trim procedure, with steps at the two end codes for the tail
write_deck "$root/benches/step.sp" step.sp
sed -i 's/^\.csparam end_steps = 0$/.csparam end_steps = 1/' step.sp
run_deck step
code=$(awk '$1 == "code" && $2 == "=" { printf "%.0f", $3 }' step.log)
[ -n "$code" ] || { echo "step deck printed no termination code" >&2; exit 1; }
# the same step into a Z0-matched termination, which the fit covers too
write_deck "$root/benches/step_matched.sp" step_matched.sp
run_deck step_matched
sed -n 's/^r_matched_ohm = /r_matched_ohm = /p; s/^\(step_mv\|flat_err_pct\) = /matched_\1 = /p' step_matched.log

# NOISE
# the .noise estimate, kept with the parameters for the model's long eyes
write_deck "$root/benches/noise.sp" noise.sp "$code"
flatten_probes noise.sp xs0
run_deck noise

# SAMPLERS
# clock-to-output at 10 mV and at 40 mV, for the regeneration time constant
write_deck "$root/benches/sampler.sp" sampler10.sp
run_deck sampler10
write_deck "$root/benches/sampler.sp" sampler40.sp
sed -i 's/^\.param vin = 10m$/.param vin = 40m/' sampler40.sp
run_deck sampler40

# PREAMP, TRIM DAC AND THRESHOLDS
write_deck "$root/benches/preamp_op.sp" preamp_op.sp
flatten_probes preamp_op.sp xpre
run_deck preamp_op
write_deck "$root/benches/model_rx.sp" model_rx.sp
run_deck model_rx

# SAMPLER TRIMS
# each sampler's threshold at every trim code, at the preamp's own output
# common mode
out_cm=$(awk '$1 == "out_cm_mv" && $2 == "=" { printf "%.4f", $3 / 1000 }' preamp_op.log)
[ -n "$out_cm" ] || { echo "preamp_op deck printed no output common mode" >&2; exit 1; }
write_deck "$root/benches/sampler_trim.sp" sampler_trim.sp
sed -i "s/^\.param vcm = .*/.param vcm = $out_cm/" sampler_trim.sp
run_deck sampler_trim
grep -E '^strim(0|1)?_(step|range)' sampler_trim.log || { echo "sampler_trim deck printed no trim figures" >&2; exit 1; }

# the clock phase of the decks as written, in ns for the model; an override
# from signoff comes with its SPICE suffix
clkphase=$(sed -n 's/^\.param clkphase = *//p' model_rx.sp)
case "$clkphase" in
  *n) clkphase=${clkphase%n} ;;
  *) clkphase=$(awk -v phase="$clkphase" 'BEGIN { printf "%g", phase * 1e9 }') ;;
esac
[ -n "$clkphase" ] || { echo "model_rx deck has no clock phase" >&2; exit 1; }

# PARAMETERS
python3 -m butterm.model_bench params --step-log step.log --steps step.txt step_code_0 step_code_31 \
  --matched-step step_matched.txt --matched-log step_matched.log \
  --rx-log model_rx.log --thresholds thresholds.txt --preamp-log preamp_op.log \
  --sampler-logs sampler10.log sampler40.log --noise-log noise.log --sampler-trim-log sampler_trim.log \
  --vdd "$vdd" --vtx "$vtx" --clkphase-ns "$clkphase" --out params.txt > params.log
grep -E '^(r_s_ohm|term_code|flight_ns|rise_ns|tail_ns|line_fit_rms_mv|preamp_gain|preamp_pole_ghz|threshold[01]_(mv|strays)|clk_q[01]_ps|regen_ps|noise_uv|dac_mv_(0|31)|dac_step_(min|max)_mv|strim[01]_mv_(0|31)) = ' params.log

# IMAGES
# the co-simulated rx_cal of the transistor run and the model, both brought
# up to date with the sources
make -s -C "$root" rx_cal model-image > make.log 2>&1 || { cat make.log >&2; echo "rx_cal or the model does not compile" >&2; exit 1; }

# TRANSISTOR EYE AND SEARCH CODES
write_deck "$root/benches/model_eye.sp" model_eye.sp "$code"
run_deck model_eye

# MODEL
image=$root/build/model/model.vvp
vvp -n "$image" +params=params.txt +mode=link +bits=300 +out=model > model_link.log
vvp -n "$image" +params=params.txt +mode=step +out=model_step > model_step.log
vvp -n "$image" +params=params.txt +mode=calsweep +out=model_sweep > model_sweep.log
for log in model_link model_step model_sweep; do
  if grep -Eq '^(FATAL|ERROR)|[Ee]rror' "$log.log"; then echo "model run $log failed" >&2; exit 1; fi
done
grep -E '^(cal_done_ns|cal_code|code0|code1|strim0|strim1|cal_fail|offset0_mv|offset1_mv|cal_mv) = ' model_link.log
grep -E '^cal_sweep_(mv|fails|runs) = ' model_sweep.log

# MODEL AGAINST TRANSISTORS
python3 -m butterm.model_bench compare --transistor-eye eye.txt --model-rx model.rx.txt \
  --model-bits model.bits.txt --model-lead-in 16 --model-step model_step.rx.txt \
  --model-link-log model_link.log --transistor-log model_eye.log
