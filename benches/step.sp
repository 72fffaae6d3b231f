step: received step flatness with the termination code chosen from the measured driver
* the model bench sets end_steps to 1 for steps at codes 0 and 31 as well
.csparam end_steps = 0
.include $ROOT/benches/line15mm.sp
.include $ROOT/benches/rx_term_wiring.sp
.include $ROOT/benches/step_circuit.sp

* TERMINATION
vterm4 term4 0 0
vterm3 term3 0 0
vterm2 term2 0 0
vterm1 term1 0 0
vterm0 term0 0 0
xterm rxp rxn ctap term4 term3 term2 term1 term0 0 rx_term

.control
set num_threads=1
save vdd vtx txp txn rxp rxn rxp_pin rxn_pin

* TERMINATION TRIM
* the datasheet's procedure: measure the driver, solve the flat-response
* termination and take the nearest code

* LINE AND FLAT-RESPONSE EQUATIONS
* first arrival 2 Z0 RL a / ((RS + Z0)(RL + Z0)) equals settled RL / (RS + Rline + RL)
let z0 = 29.9
let rline = 103.4
let loss = 0.1773

* DRIVER RESISTANCE
* Solved with dinp low and dinn high at the present code. Both sides carry the
* line current, which the line's own series resistance measures.
op
let supply = v(vdd)
let current = (v(txn) - v(rxn_pin) + v(rxp_pin) - v(txp)) / (2 * rline)
let source = (v(vtx) - v(txn) + v(txp)) / (2 * current)
set high = "$&supply"
set rsvalue = "$&source"
destroy $curplot

setplot const
let r_s_ohm = $rsvalue
let gain = 2 * z0 * loss
let r_l_ohm = (gain * (r_s_ohm + rline) - z0 * (r_s_ohm + z0)) / (r_s_ohm + z0 - gain)

* TERMINATION AT EVERY CODE
* Solved in the same state. Results are kept in the const plot, because every
* op opens a plot of its own.
let ohms = vector(32)
let code = 0
while code lt 32
  let level4 = $high * (floor(code / 16))
  let level3 = $high * (floor(code / 8) - 2 * floor(code / 16))
  let level2 = $high * (floor(code / 4) - 2 * floor(code / 8))
  let level1 = $high * (floor(code / 2) - 2 * floor(code / 4))
  let level0 = $high * (code - 2 * floor(code / 2))
  alter vterm4 dc = $&level4
  alter vterm3 dc = $&level3
  alter vterm2 dc = $&level2
  alter vterm1 dc = $&level1
  alter vterm0 dc = $&level0
  op
  let current = (v(txn) - v(rxn_pin) + v(rxp_pin) - v(txp)) / (2 * rline)
  let side = (v(rxn_pin) - v(rxp_pin)) / (2 * current)
  set value = "$&side"
  destroy $curplot
  setplot const
  let ohms[code] = $value
  let code = code + 1
end

* NEAREST CODE
let best = 0
let code = 1
while code lt 32
  if abs(ohms[code] - r_l_ohm) lt abs(ohms[best] - r_l_ohm)
    let best = code
  end
  let code = code + 1
end
let r_term_ohm = ohms[best]
let level4 = $high * (floor(best / 16))
let level3 = $high * (floor(best / 8) - 2 * floor(best / 16))
let level2 = $high * (floor(best / 4) - 2 * floor(best / 8))
let level1 = $high * (floor(best / 2) - 2 * floor(best / 4))
let level0 = $high * (best - 2 * floor(best / 2))
alter vterm4 dc = $&level4
alter vterm3 dc = $&level3
alter vterm2 dc = $&level2
alter vterm1 dc = $&level1
alter vterm0 dc = $&level0


* SETTLED LEVEL
* dinp high
alter vdinp pwl = [ 0 $high 1 $high ]
alter vdinn pwl = [ 0 0 1 0 ]
op
let settled = v(rxp) - v(rxn)
set final = "$&settled"
destroy $curplot

* STEP
alter vdinp pwl = [ 0 0 1n 0 1.05n $high ]
alter vdinn pwl = [ 0 $high 1n $high 1.05n 0 ]
tran 2p 8n
let received = v(rxp) - v(rxn)
meas tran initial_v find received at=0.95n
let change = received - initial_v
let full = $final - initial_v
let half = full / 2
let arrival_s = -1
meas tran arrival_s when change=$&half rise=1
let error = abs(change - full)
let error_max_v = -1
if arrival_s gt 0
  let first = arrival_s + 0.3n
  let last = arrival_s + 5n
  meas tran error_max_v max error from=$&first to=$&last
end

* FIGURES
let flat_err_pct = 100 * error_max_v / full
set wr_singlescale
set wr_vecnames
wrdata step.txt received
let step_mv = 1000 * full
echo code = $&best
echo r_s_ohm = $&r_s_ohm
echo r_l_ohm = $&r_l_ohm
echo r_term_ohm = $&r_term_ohm
echo step_mv = $&step_mv
if error_max_v ge 0
  echo flat_err_pct = $&flat_err_pct
end
let code = 0
while code lt 32
  let value = ohms[code]
  echo r_code_$&code = $&value
  let code = code + 1
end

* END CODES
* The trimmed step has almost no tail, so the model's line fit takes its
* tail from the two end codes.
if end_steps gt 0
  foreach ends 0 31
    let level = $high * $ends / 31
    alter vterm4 dc = $&level
    alter vterm3 dc = $&level
    alter vterm2 dc = $&level
    alter vterm1 dc = $&level
    alter vterm0 dc = $&level
    tran 2p 8n
    let received = v(rxp) - v(rxn)
    wrdata step_code_$ends received
    destroy $curplot
  end
end
.endc
.end
