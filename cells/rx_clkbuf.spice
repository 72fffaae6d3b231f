* rx_clkbuf: clock buffer for one sampler, with an evaluation window of fixed length
.subckt rx_clkbuf clk clkn vdd vss
* clkn = nand(clk, lateb), where lateb is clk inverted through three stages.
* clkn falls as soon as clk rises, so evaluation starts at once, and rises again
* when lateb falls, about 440 ps later at tt. Each sampler therefore resets well
* before the other sampler starts to integrate at the opposite clock edge, and
* its reset kick on the shared preamp outputs has decayed by then. The window
* tracks the sampler's own decision time across the corners because both are
* set by the same devices.

* DELAY CHAIN
XMd1n d1 clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMd1p d1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.45 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMd2n d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMd2p d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.45 ad=0.24 as=0.24 pd=2.26 ps=2.26
* short last stage, so the NAND's gate load does not stretch the window
XMd3n lateb d2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMd3p lateb d2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.48 as=0.48 pd=3.98 ps=3.98

* NAND
XMna clkn clk mid vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XMnb mid lateb vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XMpa clkn lateb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMpb clkn clk vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends rx_clkbuf
