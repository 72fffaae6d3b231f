* rx_trim_dac: 5-bit binary current DAC steered onto the preamp outputs
.subckt rx_trim_dac trim4 trim3 trim2 trim1 trim0 outp outn pbias vdd vss

* BIT INVERTERS
XMi0n trimb0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMi0p trimb0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMi1n trimb1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMi1p trimb1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMi2n trimb2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMi2p trimb2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMi3n trimb3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMi3p trimb3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMi4n trimb4 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMi4p trimb4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* CURRENT CELLS
* The unit (w=0.42 l=2.8) moves the input-referred offset by 1.2 mV a code at
* tt and 1.4 mV at ff_hot, so the range either side of code 16 stays wider than
* the largest raw offset of the drawn samplers at ff_hot (15 mV). A unit at l=4
* left one ff_hot search at code 0. Bit k has 2^k repeated units, so every unit
* gets its own mismatch.
XMc0u0 src0 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMc1u0 src1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMc1u1 src1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMc2u0 src2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMc2u1 src2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMc2u2 src2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMc2u3 src2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMc3u0 src3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMc3u1 src3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMc3u2 src3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMc3u3 src3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMc3u4 src3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMc3u5 src3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMc3u6 src3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMc3u7 src3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMc4u0 src4 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMc4u1 src4 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMc4u2 src4 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMc4u3 src4 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMc4u4 src4 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMc4u5 src4 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMc4u6 src4 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMc4u7 src4 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMc4u8 src4 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMc4u9 src4 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMc4u10 src4 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMc4u11 src4 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMc4u12 src4 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMc4u13 src4 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMc4u14 src4 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMc4u15 src4 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* STEERING
* A set bit sends its current to outp, a clear bit to outn, so the difference
* is (2*code - 31) units. The switches of bits 3 and 4 are wider because at
* ss, 0 C a minimum switch needs so much gate drive for 16 units that the
* sources under it leave saturation, and code 15 came out above code 16.
XMsp0 outp trimb0 src0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsn0 outn trim0 src0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsp1 outp trimb1 src1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsn1 outn trim1 src1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsp2 outp trimb2 src2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsn2 outn trim2 src2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsp3 outp trimb3 src3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMsn3 outn trim3 src3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMsp4 outp trimb4 src4 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMsn4 outn trim4 src4 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
.ends rx_trim_dac
