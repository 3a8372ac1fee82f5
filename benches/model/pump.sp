model block bench: clock path and pump core at three held outputs
* ============================================================================
* pump.sp -- clock and phase drivers into the pump core, vpump held
* ============================================================================
* model/bench.py fills in the dollar fields (Python string.Template).
* pump_req and en are held high, so both branches fire every half. vpump
* is held by a source at three levels in turn; the pump's current into it
* at each level gives the stage gains and resistances, the phase meters'
* pull-up charge the bottom-plate ratios, and the phase edges the delays.

.include "${header}"
.include "${netlist}"

* ---------------------------------------------------------------- supply, clock, enable, request
* Ramp the supply, enable and request from 0 in 50 ns: the operating point
* is then the unpowered one. With the supply up at the start, one mismatch
* sample's operating point failed at an isolation box's p-well diode.
vsupply  supply    0         pwl(0 0 50n {vdd})
rsupply  supply    vdd       1
vclock   clock_in  0         pulse(0 {vdd} 10n 1n 1n 19n 40n)
rclock   clock_in  clk       100
venable  enable_in 0         pwl(0 0 50n {vdd})
renable  enable_in en        100
vrequest req_in    0         pwl(0 0 50n {vdd - 0.08})
rrequest req_in    pump_req  100

* ---------------------------------------------------------------- clock path
xclk   vdd 0 clk_n en_n pump_req a1_low a2_low b1_low b2_low
+      a1_drive a2_drive b1_drive b2_drive cmp_clk vlogic        clk_driver
xphase vdd 0 vlogic clk en clk_n en_n a1_drive a2_drive b1_drive b2_drive
+      a1 a2 b1 b2 a1_low a2_low b1_low b2_low                   phase_driver
cl_cmp cmp_clk 0 30f

* ---------------------------------------------------------------- phase meters
vma1 a1 a1_pump 0
vma2 a2 a2_pump 0
vmb1 b1 b1_pump 0
vmb2 b2 b2_pump 0

* ---------------------------------------------------------------- pump core, output held
xpump vdd 0 a1_pump a2_pump b1_pump b2_pump vpump_in pump_core
vmeter vpump_in vpump 0
vhold  vpump    0     ${levels}

* ---------------------------------------------------------------- analysis
.tran 50p ${stop} 0 250p
.save v(vdd) v(clk) v(a1) v(a2) v(b1) v(b2) v(cmp_clk) i(vmeter) i(vsupply)
.save i(vma1) i(vma2) i(vmb1) i(vmb2) ${probes}

.control
set filetype = binary
run
rusage time accept rejected
write pump.raw
.endc
.end
