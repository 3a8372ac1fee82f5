* ============================================================================
* bugle_rail.spice -- top level: pump, filter, divider, comparator, clocks
* ============================================================================

.subckt bugle_rail vdd vss clk en vref trim4 trim3 trim2 trim1 trim0 vrail vpump pump_req
xclk    vdd vss clk en pump_req a1 a2 b1 b2 cmp_clk              clk_driver
xpump   vdd vss a1 a2 b1 b2 vpump                                pump_core
xfilter vss vpump vrail                                          filter
xdiv    vdd vss vpump vrail trim4 trim3 trim2 trim1 trim0 vfb    divider
xcmp    vdd vss cmp_clk vref vfb pump_req                        comparator
.ends bugle_rail
