step_matched: received step with a Z0-matched termination, for comparison with the trimmed one
.include $ROOT/benches/line15mm.sp
.include $ROOT/benches/rx_term_wiring.sp
.include $ROOT/benches/step_circuit.sp

* TERMINATION
* ten of the termination's own 10 um poly strips in parallel per side, 29.9
* ohm at tt, with the receiver still on the line
XRmp rxp ctap sky130_fd_pr__res_generic_po w=10 l=62.2 m=10 mult=10
XRmn ctap rxn sky130_fd_pr__res_generic_po w=10 l=62.2 m=10 mult=10

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd vtx txp txn rxp rxn rxp_pin rxn_pin

* TERMINATION
* dinp low; the line's own 103.4 ohm per side measures the current
let rline = 103.4
op
let current = (v(txn) - v(rxn_pin) + v(rxp_pin) - v(txp)) / (2 * rline)
let side = (v(rxn_pin) - v(rxp_pin)) / (2 * current)
let high = v(vdd)
set matched = "$&side"
set supply = "$&high"
destroy $curplot

* SETTLED LEVEL
* dinp high
alter vdinp pwl = [ 0 $supply 1 $supply ]
alter vdinn pwl = [ 0 0 1 0 ]
op
let level = v(rxp) - v(rxn)
set final = "$&level"
destroy $curplot
alter vdinp pwl = [ 0 0 1n 0 1.05n $supply ]
alter vdinn pwl = [ 0 $supply 1n $supply 1.05n 0 ]

* STEP
tran 2p 12n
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
wrdata step_matched.txt received

* FIGURES
let r_matched_ohm = $matched
let flat_err_pct = 100 * error_max_v / full
let step_mv = 1000 * full
echo r_matched_ohm = $&r_matched_ohm
echo step_mv = $&step_mv
if error_max_v ge 0
  echo flat_err_pct = $&flat_err_pct
end
.endc
.end
