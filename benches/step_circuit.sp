* SUPPLIES AND BIAS
vvdd vdd 0 {vdd}
vvtx vtx 0 {vtx}
ibias pbias 0 20u
XMbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DATA
* dinp rises at 1 ns, 50 ps edges through about 100 ohm
vdinp dinp_src 0 pwl(0 0 1n 0 1.05n {vdd})
vdinn dinn_src 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
XRdinp dinp_src dinp sky130_fd_pr__res_generic_po w=1 l=2
XRdinn dinn_src dinn sky130_fd_pr__res_generic_po w=1 l=2

* DRIVER AND LINE
xdrv dinp dinn txp txn vdd vtx 0 tx_driver
xlinep txp rxp_pin 0 line15mm
xlinen txn rxn_pin 0 line15mm
xwire rxp_pin rxn_pin rxp rxn rx_term_wiring

* RECEIVER
* the including deck adds the termination between rxp, rxn and ctap
vcal cal_short 0 0
vcalb cal_shortb 0 {vdd}
vclkn clkn 0 {vdd}
xpre rxp rxn ctap cal_short cal_shortb outp outn pbias vdd 0 rx_preamp
* both samplers held in reset with their trims at 16, and the preamp output wiring
xs0 outp outn clkn strim0_4 strim0_3 strim0_2 strim0_1 strim0_0 d0 vdd 0 rx_sampler
xs1 outp outn clkn strim1_4 strim1_3 strim1_2 strim1_1 strim1_0 d1 vdd 0 rx_sampler
.include $ROOT/benches/sampler_trims_mid.sp
XCwp outp 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCwn outn 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
