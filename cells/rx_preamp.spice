* rx_preamp: PMOS-input differential preamplifier with res_high_po loads
.subckt rx_preamp rxp rxn ctap cal_short cal_shortb outp outn pbias vdd vss

* INPUT ISOLATION AND CALIBRATION SHORT
* Series switches sit at the 0.2 V common mode with full gate drive (about 90 ohm
* each, 12 ps against the pair's 120 fF gate).
XMsp rxp cal_shortb gp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMsn rxn cal_shortb gn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* During calibration both gates are tied to the termination's centre tap, so the
* trim is found at the operating common mode and not on floating gates.
XMtp ctap cal_short gp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtn ctap cal_short gn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TAIL
* 16 units of the 20 uA bias device (w=4 l=1), 320 uA; long L for output resistance
XMtail tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1 nf=16 ad=9.28 as=9.86 pd=73.3 ps=78.3

* INPUT PAIR
* LVT with the well at VDD: the standard device leaves the tail no headroom at
* ss, 0 C with a 0.18 V input. At ff, 100 C the pair has little source-drain
* voltage to spare, so l=0.5 keeps gds near a quarter of the load conductance.
* 120 um at 160 uA sets gm/Id near 10; wider costs more bandwidth at ss, 0 C
* than it gains at ff, 100 C. rxp drives outn, so the stage is non-inverting
* from rxp-rxn to outp-outn.
XMp outn gp tail vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.5 nf=16 ad=17.4 as=18.5 pd=139 ps=147
XMn outp gn tail vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.5 nf=16 ad=17.4 as=18.5 pd=139 ps=147

* LOADS
* 2.5 kohm at 160 uA puts the output common mode near 0.40 V, under the 0.45 V
* that keeps the pair saturated with a 0.18 V input. 1.41 um is one of the kit's
* characterised widths; 9.6 um gives the resistance of the first 1 um strip
* within 0.3% at tt, ss and ff.
XRp outp vss vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=9.6
XRn outn vss vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=9.6
.ends rx_preamp
