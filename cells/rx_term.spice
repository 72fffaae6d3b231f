* rx_term: binary-weighted res_generic_po termination with centre-tap NMOS switches
.subckt rx_term rxp rxn ctap term4 term3 term2 term1 term0 vss

* UNIT STRIP
* Every leg is built from one 10 x 58.9 um strip (285 ohm at tt). The kit narrows
* poly by 0.078 um at ss and 0.034 um at ff, so a narrower strip would spread too far.
* The kit resistor honours m in ngspice, while its own mult only scales the mismatch
* term, so every parallel count gives both with the same value.

* BASE LEG
* 24 strips per side: code 0 stays above 11 ohm at ff_hot, and the step from
* code 1 to code 2 stays under 4% there
XRbp rxp ctap sky130_fd_pr__res_generic_po w=10 l=58.9 m=24 mult=24
XRbn ctap rxn sky130_fd_pr__res_generic_po w=10 l=58.9 m=24 mult=24

* SWITCHED LEGS
* Switches sit between the two halves of a leg, at the 0.2 V common mode with full
* gate drive. 60 um per strip keeps the switch near 2.5% of its leg at tt and 3% at
* ss 100 C, and scaling it with the strip count keeps the weights binary. The
* switches are static, so each unit is one 60 um finger: fewer devices keep
* the extracted receiver fast to simulate.
XR0p rxp a0 sky130_fd_pr__res_generic_po w=10 l=58.9 m=1 mult=1
XM0 a0 term0 b0 vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
XR0n b0 rxn sky130_fd_pr__res_generic_po w=10 l=58.9 m=1 mult=1

XR1p rxp a1 sky130_fd_pr__res_generic_po w=10 l=58.9 m=2 mult=2
XM1 a1 term1 b1 vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=2 ad=34.8 as=34.8 pd=241.16 ps=241.16
XR1n b1 rxn sky130_fd_pr__res_generic_po w=10 l=58.9 m=2 mult=2

XR2p rxp a2 sky130_fd_pr__res_generic_po w=10 l=58.9 m=4 mult=4
XM2 a2 term2 b2 vss sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=4 ad=69.6 as=69.6 pd=482.32 ps=482.32
XR2n b2 rxn sky130_fd_pr__res_generic_po w=10 l=58.9 m=4 mult=4

XR3p rxp a3 sky130_fd_pr__res_generic_po w=10 l=58.9 m=8 mult=8
XM3 a3 term3 b3 vss sky130_fd_pr__nfet_01v8 w=480 l=0.15 nf=8 ad=139.2 as=139.2 pd=964.64 ps=964.64
XR3n b3 rxn sky130_fd_pr__res_generic_po w=10 l=58.9 m=8 mult=8

XR4p rxp a4 sky130_fd_pr__res_generic_po w=10 l=58.9 m=16 mult=16
XM4 a4 term4 b4 vss sky130_fd_pr__nfet_01v8 w=960 l=0.15 nf=16 ad=278.4 as=278.4 pd=1929.28 ps=1929.28
XR4n b4 rxn sky130_fd_pr__res_generic_po w=10 l=58.9 m=16 mult=16

.ends rx_term
