model block bench: comparator threshold sweep and decision delay
* ============================================================================
* comparator.sp -- StrongARM comparator, toggled then swept through vref
* ============================================================================
* model/bench.py fills in the dollar fields (Python string.Template).
* The feedback input first alternates 10 mV either side of vref, one
* decision each, for the decision delay; it then ramps slowly up and down through
* vref, and the decisions at which pump_req turns give offset and hysteresis.
* Input network and load as in the comparator's block bench.

.include "${header}"
.include "${netlist}"

* ---------------------------------------------------------------- supply and clock
vsupply  vsource   0         {vdd}
rsupply  vsource   vddi      1
vclock   clock_src 0         pulse(0 {vdd - 0.08} 4n 0.1n 0.1n 3n 20n)
rclock   clock_src clk       100

* ---------------------------------------------------------------- inputs
vref     ref_src   0         0.8
rref     ref_src   inp       100
vtap     tap_src   0         ${tap}
rtap     tap_src   inn       30k
vrail    rail_src  0         ${rail}
xcrail   rail_src  inn       cap_cmim w=13u l=13u
xcfb1    inn       0         cap_cmim w=13u l=13u
xcfb2    inn       0         cap_cmim w=13u l=13u

* ---------------------------------------------------------------- device under test
xdut     vddi      0         clk       inp       inn       req       comparator

* ---------------------------------------------------------------- load: two gating-latch inputs
vlogic   logic     0         {vdd - 0.08}
xml1n    load1     req       0         0         sg13_lv_nmos w=2u l=0.13u
xml1p    load1     req       logic     logic     sg13_lv_pmos w=4u l=0.13u
xml2n    load2     req       0         0         sg13_lv_nmos w=2u l=0.13u
xml2p    load2     req       logic     logic     sg13_lv_pmos w=4u l=0.13u

* ---------------------------------------------------------------- analysis
.ic v(xdut.state)=0 v(xdut.state_bar)={vdd - 0.08} v(xdut.vdd_local)={vdd - 0.08}
.tran 10p ${stop} 0 100p

.control
set filetype = binary
save clk inn inp req vddi
run
rusage time accept rejected
write comparator.raw
.endc
.end
