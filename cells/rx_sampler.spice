* rx_sampler: PMOS-input StrongARM latch, SR latch and output buffer
.subckt rx_sampler inp inn clkn q vdd vss

* STRONGARM
* PMOS input because the preamp output sits near 0.42 V. The tail turns on when
* clkn falls, and the NMOS resets pull every inner node low while clkn is high.
XMtail s clkn vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.35 pd=26.32 ps=32.9
* LVT leaves the tail headroom at ss, 0 C with the input at 0.45 V. l=0.45
* integrates longer before the latch takes over, which divides the latch's own
* mismatch; a longer pair is too slow at ss, 0 C.
XMinp x inp s vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.45 nf=4 ad=1.74 as=2.61 pd=13.74 ps=20.61
XMinn y inn s vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.45 nf=4 ad=1.74 as=2.61 pd=13.74 ps=20.61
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
