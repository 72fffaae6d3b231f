* link_top: driver, 15 mm line, receiver and calibration logic
.subckt link_top dinp dinn clk clkb ibias term4 term3 term2 term1 term0 cal_req rst_n d0 d1 cal_done cal_fail txp txn rxp rxn vdd vtx vss
* zero-volt sources that split the VDD current by block for the power breakdown
vmdrv vdd vdd_drv 0
vmrx vdd vdd_rx 0
vmcal vdd vdd_cal 0
xdrv dinp dinn txp txn vdd_drv vtx vss tx_driver
xlinep txp rxp_pin vss line15mm
xlinen txn rxn_pin vss line15mm
xwire rxp_pin rxn_pin rxp rxn rx_term_wiring
xrx rxp rxn clk clkb ibias term4 term3 term2 term1 term0 trim4 trim3 trim2 trim1 trim0 strim0_4 strim0_3 strim0_2 strim0_1 strim0_0
+ strim1_4 strim1_3 strim1_2 strim1_1 strim1_0 cal_short d0 d1 vdd_rx vss rx_top
xcal clk rst_n cal_req d0 d1 trim4 trim3 trim2 trim1 trim0 strim0_4 strim0_3 strim0_2 strim0_1 strim0_0
+ strim1_4 strim1_3 strim1_2 strim1_1 strim1_0 cal_short cal_done cal_fail vdd_cal vss rx_cal_tile
.ends link_top
