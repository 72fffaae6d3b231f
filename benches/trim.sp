trim: termination per side at every code, switches and pin wiring included
.include $ROOT/benches/rx_term_wiring.sp

* SUPPLIES
vvdd vdd 0 {vdd}

* INPUT
* 10 mV differential about the receiver's VTX/2 common mode
vinp rxp_pin 0 {vtx / 2 + 5m}
vinn rxn_pin 0 {vtx / 2 - 5m}

* TERM BITS
vterm4 term4 0 0
vterm3 term3 0 0
vterm2 term2 0 0
vterm1 term1 0 0
vterm0 term0 0 0

* the drawn wiring from the pins to the array, which extraction leaves out
xwire rxp_pin rxn_pin rxp rxn rx_term_wiring
xterm rxp rxn ctap term4 term3 term2 term1 term0 0 rx_term

.control
set num_threads=1
save vdd
op
let supply = v(vdd)
set high = "$&supply"
destroy $curplot

* CODE SWEEP
* Results are kept in the const plot, because every op opens a plot of its own.
setplot const
let ohms = vector(32)
let code = 0
while code < 32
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
  save vinp#branch
  op
  let side = 0.5 * 0.01 / (-i(vinp))
  set value = "$&side"
  destroy $curplot
  setplot const
  let ohms[code] = $value
  let code = code + 1
end

* FIGURES
let r_high_ohm = ohms[0]
let r_low_ohm = ohms[31]
let step_max_pct = -1
let step_min_pct = 1e3
let code = 0
while code < 31
  let upper = ohms[code]
  let lower = ohms[code + 1]
  let step = 100 * (upper - lower) / lower
  if step < step_min_pct
    let step_min_pct = step
  end
  if upper <= 11 & upper >= 6 & lower <= 11 & lower >= 6
    if abs(step) > step_max_pct
      let step_max_pct = abs(step)
    end
  end
  let code = code + 1
end

print ohms
echo r_high_ohm = $&r_high_ohm
echo r_low_ohm = $&r_low_ohm
if step_max_pct >= 0
  echo step_max_pct = $&step_max_pct
end
echo step_min_pct = $&step_min_pct
.endc
.end
