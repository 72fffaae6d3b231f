* rx_top: receiver assembly with clock buffers and bias mirror
.subckt rx_top rxp rxn clk clkb ibias term4 term3 term2 term1 term0 trim4 trim3 trim2 trim1 trim0 strim0_4 strim0_3 strim0_2 strim0_1 strim0_0 strim1_4 strim1_3 strim1_2 strim1_1 strim1_0 cal_short d0 d1 vdd vss

* TERMINATION AND PREAMP
xterm rxp rxn ctap term4 term3 term2 term1 term0 vss rx_term
xpre rxp rxn ctap cal_short cal_shortb outp outn pbias vdd vss rx_preamp
xdac trim4 trim3 trim2 trim1 trim0 outp outn pbias vdd vss rx_trim_dac
XMcsn cal_shortb cal_short vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMcsp cal_shortb cal_short vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* SAMPLERS
xck0 clk clkn0 vdd vss rx_clkbuf
xck1 clkb clkn1 vdd vss rx_clkbuf
xs0 outp outn clkn0 strim0_4 strim0_3 strim0_2 strim0_1 strim0_0 d0 vdd vss rx_sampler
xs1 outp outn clkn1 strim1_4 strim1_3 strim1_2 strim1_1 strim1_0 d1 vdd vss rx_sampler

* BIAS MIRROR
* ibias (20 uA) into an NMOS diode, mirrored 1:1 into the PMOS diode that sets
* pbias for the preamp tail (16 units) and the DAC
XMbn ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMbm pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMbp pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends rx_top
