* ============================================================================
* control_fixed.inc -- serial load idle, store at code 16
* ============================================================================

* ---------------------------------------------------------------- serial load
vload_level  load_level   0  0
vdata_level  data_level   0  0

* ---------------------------------------------------------------- store
vstore4      store4_level 0  1
vstore3      store3_level 0  0
vstore2      store2_level 0  0
vstore1      store1_level 0  0
vstore0      store0_level 0  0
vvalid       valid_level  0  1
