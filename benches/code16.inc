* ============================================================================
* code16.inc -- trim code 16 from the supply, and the device under test
* ============================================================================
* The including deck defines supply, clk, en and vref.

* ---------------------------------------------------------------- trim code 16
btrim4   trim4_in  0         v = v(supply)
vtrim3   trim3_in  0         0
vtrim2   trim2_in  0         0
vtrim1   trim1_in  0         0
vtrim0   trim0_in  0         0
rtrim4   trim4_in  trim4     100
rtrim3   trim3_in  trim3     100
rtrim2   trim2_in  trim2     100
rtrim1   trim1_in  trim1     100
rtrim0   trim0_in  trim0     100

* ---------------------------------------------------------------- device under test
xdut vdd 0 clk en vref trim4 trim3 trim2 trim1 trim0 vrail vpump pump_req bugle_rail
