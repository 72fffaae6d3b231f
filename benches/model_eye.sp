model_eye: received eye of driver, line and receiver over PRBS7 at 1 Gb/s, for the model
* 16 bits of lead-in and 300 bits of eye; the receiver runs uncalibrated at
* trim 16, since the eye at its input does not depend on the logic
.param ui = 1n
.param clkphase = 1.7n
.param tstop = 317n
.include $ROOT/benches/prbs7_1g.sp
.include $ROOT/benches/line15mm.sp
.include $ROOT/benches/rx_term_wiring.sp

* SUPPLIES
vvdd vdd 0 {vdd}
vvtx vtx 0 {vtx}
vvss vss 0 0
ibias vdd ibias 20u

* DATA
XRdp dinp_src dinp sky130_fd_pr__res_generic_po w=1 l=2
XRdn dinn_src dinn sky130_fd_pr__res_generic_po w=1 l=2

* CLOCKS
vclk clks 0 pulse(0 {vdd} {clkphase - 25p} 50p 50p {ui - 50p} {2 * ui})
vclkb clkbs 0 pulse({vdd} 0 {clkphase - 25p} 50p 50p {ui - 50p} {2 * ui})
XRck clks clk sky130_fd_pr__res_generic_po w=1 l=2
XRckb clkbs clkb sky130_fd_pr__res_generic_po w=1 l=2

* CONTROLS
.include $ROOT/benches/term_code.sp
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vcal cal_short 0 0

* LINK
xdrv dinp dinn txp txn vdd vtx vss tx_driver
xlinep txp rxp_pin vss line15mm
xlinen txn rxn_pin vss line15mm
xwire rxp_pin rxn_pin rxp rxn rx_term_wiring
xrx rxp rxn clk clkb ibias term4 term3 term2 term1 term0 trim4 trim3 trim2 trim1 trim0 cal_short d0 d1 vdd vss rx_top
xl0 d0 vss vss vdd vdd q0 sky130_fd_sc_hd__buf_1
xl1 d1 vss vss vdd vdd q1 sky130_fd_sc_hd__buf_1

.tran 10p {tstop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save rxp rxn
run
wrdata eye.txt v(rxp) v(rxn)
.endc
.end
