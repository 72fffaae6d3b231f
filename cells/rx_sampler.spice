* rx_sampler: PMOS-input StrongARM latch, SR latch and output buffer
.subckt rx_sampler inp inn clkn strim4 strim3 strim2 strim1 strim0 q vdd vss

* STRONGARM
* PMOS input because the preamp output sits near 0.42 V. The tail turns on when
* clkn falls, and the NMOS resets pull every inner node low while clkn is high.
XMtail s clkn vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.35 pd=26.32 ps=32.9
* LVT leaves the tail headroom at ss, 0 C with the input at 0.45 V. The trim
* units load x and y, and l=0.4 wins back 26 of the 50 ps that they cost at ss, 0 C;
* l=0.45 divided the latch's own mismatch a little further.
XMinp x inp s vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.4 nf=4 ad=1.74 as=2.61 pd=13.74 ps=20.61
XMinn y inn s vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.4 nf=4 ad=1.74 as=2.61 pd=13.74 ps=20.61
* cross-coupled pair; outb rises first when inp > inn. These devices set most
* of the sampler's offset, so they are twice as wide as in the first cut. The
* PMOS are LVT because x and y sit near 1.1 V at ss, 0 C, where a standard
* device has under 0.1 V of gate drive (110 ps slower once drawn). LVT NMOS
* start pulling the losing side down before both outputs reach a standard
* threshold.
XMpa outa outb x vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMpb outb outa y vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMna outa outb vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMnb outb outa vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* resets, wide enough that most of each reset kick has decayed by the other
* sampler's edge at ss, 1.62 V, 100 C
XMra outa clkn vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMrb outb clkn vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMrx x clkn vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMry y clkn vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* OFFSET TRIM
* A unit is an NMOS with its gate on x or y and its source and drain on a line.
* On a low line its channel forms once the node passes the NMOS threshold and
* slows that node; on a high line it adds only overlap. Bits 0 to 3 load x when
* set and bit 4 loads y when clear, so code 16 loads neither node and each code
* above it adds one unit at x against y. The units are not binary in width
* because the narrow ones give more per micron.
XMu0 trimx0 x trimx0 vss sky130_fd_pr__nfet_01v8 w=0.69 l=0.15 ad=0.2001 as=0.2001 pd=1.96 ps=1.96
XMu1 trimx1 x trimx1 vss sky130_fd_pr__nfet_01v8 w=1.33 l=0.15 ad=0.3857 as=0.3857 pd=3.24 ps=3.24
XMu2 trimx2 x trimx2 vss sky130_fd_pr__nfet_01v8 w=2.39 l=0.15 ad=0.6931 as=0.6931 pd=5.36 ps=5.36
XMu3 trimx3 x trimx3 vss sky130_fd_pr__nfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38
* about one unit more than the four at x together, so the step into code 16
* stays positive at every corner
XMu4 trimy4 y trimy4 vss sky130_fd_pr__nfet_01v8 w=8.74 l=0.15 nf=2 ad=1.2673 as=2.5346 pd=9.32 ps=18.64

* LINE DRIVERS
* Each pull-down is about as wide as its unit. The unit's channel charge flows
* through it during evaluation, and a narrow one lets the line follow the node
* (with minimum pull-downs the two widest units gave less than the units below).
XMdn0 trimx0 strim0 vss vss sky130_fd_pr__nfet_01v8 w=0.69 l=0.15 ad=0.2001 as=0.2001 pd=1.96 ps=1.96
XMdp0 trimx0 strim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdn1 trimx1 strim1 vss vss sky130_fd_pr__nfet_01v8 w=1.14 l=0.15 ad=0.3306 as=0.3306 pd=2.86 ps=2.86
XMdp1 trimx1 strim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdn2 trimx2 strim2 vss vss sky130_fd_pr__nfet_01v8 w=2.05 l=0.15 ad=0.5945 as=0.5945 pd=4.68 ps=4.68
XMdp2 trimx2 strim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdn3 trimx3 strim3 vss vss sky130_fd_pr__nfet_01v8 w=3.79 l=0.15 ad=1.0991 as=1.0991 pd=8.16 ps=8.16
XMdp3 trimx3 strim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 4 through two stages, since its unit is on while the bit is low
XMbn4 strimb4 strim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbp4 strimb4 strim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMdn4 trimy4 strimb4 vss vss sky130_fd_pr__nfet_01v8 w=7.2 l=0.15 nf=2 ad=1.044 as=2.088 pd=7.78 ps=15.56
XMdp4 trimy4 strimb4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* SR LATCH
* Both StrongARM outputs are low in reset. Inverters turn them into active-low
* set and reset, which a NAND latch holds (a NAND latch on the raw outputs would
* force both outputs high every reset phase). The inverters are skewed to a low
* threshold so they fire early in the regeneration, and the NAND's single PMOS
* pull-up sets the latch faster than a NOR's series pair. Every NMOS on the
* path to q is LVT for speed at ss, 0 C.
XMia setn outb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMiap setn outb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMib resetn outa vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMibp resetn outa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* qp = nand(setn, qn), qn = nand(resetn, qp); the feedback PMOS are minimum
* size, so the set and reset inputs win quickly
XMl1pa qp setn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMl1pb qp qn vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMl1na qp setn l1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMl1nb l1 qn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMl2pa qn resetn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMl2pb qn qp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMl2na qn resetn l2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMl2nb l2 qp vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUTPUT BUFFER
* q is the inverse of qn; the dummy on qp balances the latch load
XMbn q qn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbp q qn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdn dummy qp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdp dummy qp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends rx_sampler
