.subckt rx_cal_tile clk rst_n cal_req d0 d1 trim4 trim3 trim2 trim1 trim0
+ strim0_4 strim0_3 strim0_2 strim0_1 strim0_0 strim1_4 strim1_3 strim1_2 strim1_1 strim1_0
+ cal_short cal_done cal_fail vdd vss

* INPUT BUFFERS
* d0 and d1 drive a kit cell's input, as they drive the logic's first flop on
* the chip, so that each sampler sees a real gate load and no bridge input
xind0 d0 vss vss vdd vdd bd0 sky130_fd_sc_hd__buf_1
xind1 d1 vss vss vdd vdd bd1 sky130_fd_sc_hd__buf_1

* INPUT BRIDGES
* One threshold at vdd/2. With a band between in_low and in_high the bridge
* sends X whenever a time point falls inside it, and Verilog takes 0 to X to 1
* as two rising edges, so a clk edge can count twice and X can reach the
* synchronisers. Every bridge and the logic get 50 to 100 ps in place of the
* 1 ns defaults.
ain [clk rst_n cal_req bd0 bd1] [dclk drst_n dreq dd0 dd1] tile_in
.model tile_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=50p fall_delay=50p

* LOGIC
* One vector each way, so the bit order does not depend on how the
* co-simulator lists module ports. rx_cal_cosim packs {clk, rst_n, cal_req,
* d0, d1} in and {trim[4:0], strim0[4:0], strim1[4:0], cal_short, cal_done,
* cal_fail, code0[4:0], code1[4:0]} out, MSB first. The two preamp search
* codes serve the offset bench only.
alogic [dclk drst_n dreq dd0 dd1] [dtrim4 dtrim3 dtrim2 dtrim1 dtrim0
+ ds04 ds03 ds02 ds01 ds00 ds14 ds13 ds12 ds11 ds10 dshort ddone dfail
+ dc04 dc03 dc02 dc01 dc00 dc14 dc13 dc12 dc11 dc10] tile_logic
.model tile_logic d_cosim simulation="ivlng" delay=50p sim_args=["$ROOT/build/rx_cal/rx_cal.vvp"]

* OUTPUT BRIDGES
aout [dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 ds04 ds03 ds02 ds01 ds00 ds14 ds13 ds12 ds11 ds10 dshort ddone dfail]
+ [btrim4 btrim3 btrim2 btrim1 btrim0 bs04 bs03 bs02 bs01 bs00 bs14 bs13 bs12 bs11 bs10 bshort bdone bfail] tile_out
.model tile_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p

* SEARCH CODES
* bench probes only (code0_4 to code1_0), which load nothing
acodes [dc04 dc03 dc02 dc01 dc00 dc14 dc13 dc12 dc11 dc10]
+ [code0_4 code0_3 code0_2 code0_1 code0_0 code1_4 code1_3 code1_2 code1_1 code1_0] tile_out

* OUTPUT BUFFERS
* kit cells stand between the bridges and the analog blocks
xbuf4 btrim4 vss vss vdd vdd trim4 sky130_fd_sc_hd__buf_2
xbuf3 btrim3 vss vss vdd vdd trim3 sky130_fd_sc_hd__buf_2
xbuf2 btrim2 vss vss vdd vdd trim2 sky130_fd_sc_hd__buf_2
xbuf1 btrim1 vss vss vdd vdd trim1 sky130_fd_sc_hd__buf_2
xbuf0 btrim0 vss vss vdd vdd trim0 sky130_fd_sc_hd__buf_2
xbufs04 bs04 vss vss vdd vdd strim0_4 sky130_fd_sc_hd__buf_2
xbufs03 bs03 vss vss vdd vdd strim0_3 sky130_fd_sc_hd__buf_2
xbufs02 bs02 vss vss vdd vdd strim0_2 sky130_fd_sc_hd__buf_2
xbufs01 bs01 vss vss vdd vdd strim0_1 sky130_fd_sc_hd__buf_2
xbufs00 bs00 vss vss vdd vdd strim0_0 sky130_fd_sc_hd__buf_2
xbufs14 bs14 vss vss vdd vdd strim1_4 sky130_fd_sc_hd__buf_2
xbufs13 bs13 vss vss vdd vdd strim1_3 sky130_fd_sc_hd__buf_2
xbufs12 bs12 vss vss vdd vdd strim1_2 sky130_fd_sc_hd__buf_2
xbufs11 bs11 vss vss vdd vdd strim1_1 sky130_fd_sc_hd__buf_2
xbufs10 bs10 vss vss vdd vdd strim1_0 sky130_fd_sc_hd__buf_2
xbufs bshort vss vss vdd vdd cal_short sky130_fd_sc_hd__buf_2
xbufd bdone vss vss vdd vdd cal_done sky130_fd_sc_hd__buf_2
xbuff bfail vss vss vdd vdd cal_fail sky130_fd_sc_hd__buf_2

.ends rx_cal_tile
