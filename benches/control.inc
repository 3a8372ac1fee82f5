* ============================================================================
* control.inc -- rail_ctrl in d_cosim, with its bridges to the pins
* ============================================================================
* The including deck defines supply and drives, at 0 and 1 V, reset_level,
* enable_level, the serial load (load_level, data_level) and the store
* (store4_level to store0_level, valid_level); benches/control_fixed.inc
* holds the load idle and the store at code 16.

* ---------------------------------------------------------------- bridges in
.model to_logic    adc_bridge (in_low = 0.5 in_high = 0.5)
.model from_pins   adc_bridge (in_low = {vdd/2} in_high = {vdd/2})
acontrol [reset_level enable_level load_level data_level]
+        [rst_n en_in trim_load trim_data] to_logic
astore   [store4_level store3_level store2_level store1_level store0_level valid_level]
+        [nv_code4 nv_code3 nv_code2 nv_code1 nv_code0 nv_valid] to_logic
apins    [clk pump_req] [clk_logic pump_req_logic] from_pins

* ---------------------------------------------------------------- rail_ctrl
* Ports in declaration order, vectors MSB first. make cosim builds the image.
.model rail_ctrl_logic d_cosim simulation = "ivlng"
+ sim_args = ["$ROOT/build/cosim/rail_ctrl.vvp"]
actrl    [clk_logic rst_n en_in trim_load trim_data
+         nv_code4 nv_code3 nv_code2 nv_code1 nv_code0 nv_valid pump_req_logic]
+        [trim4_logic trim3_logic trim2_logic trim1_logic trim0_logic pump_en_logic ready]
+        rail_ctrl_logic

* ---------------------------------------------------------------- bridges out
* 1 V levels with 1 ns edges, scaled to the supply as the pins see it, then
* the bench's 100 ohm.
.model to_pins dac_bridge (out_low = 0 out_high = 1 t_rise = 1n t_fall = 1n)
aoutputs [pump_en_logic trim4_logic trim3_logic trim2_logic trim1_logic trim0_logic]
+        [en_level trim4_level trim3_level trim2_level trim1_level trim0_level] to_pins
benable  enable_in 0         v = v(supply)*v(en_level)
btrim4   trim4_in  0         v = v(supply)*v(trim4_level)
btrim3   trim3_in  0         v = v(supply)*v(trim3_level)
btrim2   trim2_in  0         v = v(supply)*v(trim2_level)
btrim1   trim1_in  0         v = v(supply)*v(trim1_level)
btrim0   trim0_in  0         v = v(supply)*v(trim0_level)
renable  enable_in en        100
rtrim4   trim4_in  trim4     100
rtrim3   trim3_in  trim3     100
rtrim2   trim2_in  trim2     100
rtrim1   trim1_in  trim1     100
rtrim0   trim0_in  trim0     100
