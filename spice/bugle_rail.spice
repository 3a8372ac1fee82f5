* ============================================================================
* bugle_rail.spice -- top level: pump, filter, precharge, divider, comparator, clocks
* ============================================================================

.subckt bugle_rail vdd vss clk en vref trim4 trim3 trim2 trim1 trim0 vrail vpump pump_req
xclk    vdd vss clk_n en_n pump_req a1_low a2_low b1_low b2_low
+       a1_drive a2_drive b1_drive b2_drive cmp_clk vlogic       clk_driver
xphase  vdd vss vlogic clk en clk_n en_n a1_drive a2_drive b1_drive b2_drive
+       a1 a2 b1 b2 a1_low a2_low b1_low b2_low                  phase_driver
xpump   vdd vss a1 a2 b1 b2 vpump                                pump_core
xfilter vss vpump vrail                                          filter
xcharge vdd vss vrail                                            precharge
xdiv    vdd vss vpump vrail trim4 trim3 trim2 trim1 trim0 vfb    divider
xcmp    vdd vss cmp_clk vref vfb pump_req                        comparator
.ends bugle_rail
