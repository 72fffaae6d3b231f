* term4 to term0 from term_code, the code that the trim procedure of the step
* deck picked on the same netlist, corner and VTX; benches/link_trimmed.sh gives
* it ahead of the deck
vterm4 term4 0 {vdd * floor(term_code / 16)}
vterm3 term3 0 {vdd * (floor(term_code / 8) - 2 * floor(term_code / 16))}
vterm2 term2 0 {vdd * (floor(term_code / 4) - 2 * floor(term_code / 8))}
vterm1 term1 0 {vdd * (floor(term_code / 2) - 2 * floor(term_code / 4))}
vterm0 term0 0 {vdd * (term_code - 2 * floor(term_code / 2))}
