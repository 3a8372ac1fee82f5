* ============================================================================
* clk_driver.spice -- gated non-overlapping phase logic for the pump
* ============================================================================
*
* Every device runs from vlogic, an RC-filtered supply below vdd, so that a
* node kicked past its rail stays inside the 1.32 V device limit. The input,
* pre-driver, bottom-plate and phase sense stages, which see vdd, the pins'
* full swing or the pump's kicks, are sg13_hv devices in phase_driver.
*
* Branch A's window is clk_buf and late high, branch B's clk_n and late_n
* high, each gated by pump_req and en. The comparator decides once per clock
* edge, before late follows that edge, and pump_req holds until the next
* edge ends the window, so no latch is needed.

.subckt clk_driver vdd vss clk_n en_n pump_req a1_low a2_low b1_low b2_low
+ a1_drive a2_drive b1_drive b2_drive cmp_clk vlogic

* ---------------------------------------------------------------- local supply
* The bleeder holds vlogic about 12 mV below vdd before the clock runs; the
* logic's own current adds 20 to 60 mV over corners and load. The clock's
* input stage, an sg13_hv inverter, needs no more headroom than that.
xr_logic  vdd      vlogic   vss     rppd     w=1u   l=10u  b=0      $ 2.6 kOhm
xr_bleed  vlogic   vss      vss     rppd     w=0.5u l=480u b=0     $ 250 kOhm, 4.8 uA
xc_logic  vlogic   vss      cap_cmim w=60u l=60u                   $ 5.6 pF

* ---------------------------------------------------------------- clock and enable
* clk_n and en_n come from phase_driver's sg13_hv input stages on vlogic.
xm1   en       en_n     vss      vss     sg13_lv_nmos w=0.3u  l=0.13u
xm2   en       en_n     vlogic   vlogic  sg13_lv_pmos w=0.6u  l=0.13u
xm3   clk_buf  clk_n    vss      vss     sg13_lv_nmos w=0.6u  l=0.13u
xm4   clk_buf  clk_n    vlogic   vlogic  sg13_lv_pmos w=1.2u  l=0.13u

* ---------------------------------------------------------------- delay to late
* Weak inverter into a MIM: the delay node is large, so no edge kicks it.
xm5   delay    clk_buf  vss      vss     sg13_lv_nmos w=0.15u l=0.25u
xm6   delay    clk_buf  vlogic   vlogic  sg13_lv_pmos w=0.45u l=0.25u
xc_delay delay vss      cap_cmim w=7u l=7u                         $ 2 ns at tt, 74 fF
xm7   late     delay    vss      vss     sg13_lv_nmos w=0.3u  l=0.13u
xm8   late     delay    vlogic   vlogic  sg13_lv_pmos w=0.6u  l=0.13u
xm9   late_n   late     vss      vss     sg13_lv_nmos w=0.6u  l=0.13u
xm10  late_n   late     vlogic   vlogic  sg13_lv_pmos w=1.2u  l=0.13u

* ---------------------------------------------------------------- comparator clock
* High while clk_buf and late differ: a pulse after each clock edge.
xm11  pulse_n  clk_buf  xnor_n1  vss     sg13_lv_nmos w=0.6u  l=0.13u
xm12  xnor_n1  late_n   vss      vss     sg13_lv_nmos w=0.6u  l=0.13u
xm13  pulse_n  clk_n    xnor_n2  vss     sg13_lv_nmos w=0.6u  l=0.13u
xm14  xnor_n2  late     vss      vss     sg13_lv_nmos w=0.6u  l=0.13u
xm15  pulse_n  clk_buf  xnor_p1  vlogic  sg13_lv_pmos w=1.2u  l=0.13u
xm16  xnor_p1  late     vlogic   vlogic  sg13_lv_pmos w=1.2u  l=0.13u
xm17  pulse_n  clk_n    xnor_p2  vlogic  sg13_lv_pmos w=1.2u  l=0.13u
xm18  xnor_p2  late_n   vlogic   vlogic  sg13_lv_pmos w=1.2u  l=0.13u
xm19  cmp_clk  pulse_n  vss      vss     sg13_lv_nmos w=0.6u  l=0.13u  $ 30 fF comparator clock
xm20  cmp_clk  pulse_n  vlogic   vlogic  sg13_lv_pmos w=1.2u  l=0.13u

* ---------------------------------------------------------------- request
xm21  request_n pump_req request_s vss   sg13_lv_nmos w=0.6u  l=0.13u
xm22  request_s en       vss      vss    sg13_lv_nmos w=0.6u  l=0.13u
xm23  request_n pump_req vlogic   vlogic sg13_lv_pmos w=0.6u  l=0.13u
xm24  request_n en       vlogic   vlogic sg13_lv_pmos w=0.6u  l=0.13u
xm25  request   request_n vss     vss    sg13_lv_nmos w=0.6u  l=0.13u
xm26  request   request_n vlogic  vlogic sg13_lv_pmos w=1.2u  l=0.13u
* Hold request_n with a MIM: pump_req swings to vdd, and its rising edge
* kicked request_n 45 mV above vlogic through xm21 and xm23.
xc_request request_n vss  cap_cmim w=4u l=4u                       $ 25 fF

* ---------------------------------------------------------------- branch A window
xm27  a_go_n   request  a_go_s1  vss     sg13_lv_nmos w=0.9u  l=0.13u
xm28  a_go_s1  clk_buf  a_go_s2  vss     sg13_lv_nmos w=0.9u  l=0.13u
xm29  a_go_s2  late     vss      vss     sg13_lv_nmos w=0.9u  l=0.13u
xm30  a_go_n   request  vlogic   vlogic  sg13_lv_pmos w=0.6u  l=0.13u
xm31  a_go_n   clk_buf  vlogic   vlogic  sg13_lv_pmos w=0.6u  l=0.13u
xm32  a_go_n   late     vlogic   vlogic  sg13_lv_pmos w=0.6u  l=0.13u
xm33  a_go     a_go_n   vss      vss     sg13_lv_nmos w=0.6u  l=0.13u
xm34  a_go     a_go_n   vlogic   vlogic  sg13_lv_pmos w=1.2u  l=0.13u

* ---------------------------------------------------------------- branch B window
xm35  b_go_n   request  b_go_s1  vss     sg13_lv_nmos w=0.9u  l=0.13u
xm36  b_go_s1  clk_n    b_go_s2  vss     sg13_lv_nmos w=0.9u  l=0.13u
xm37  b_go_s2  late_n   vss      vss     sg13_lv_nmos w=0.9u  l=0.13u
xm38  b_go_n   request  vlogic   vlogic  sg13_lv_pmos w=0.6u  l=0.13u
xm39  b_go_n   clk_n    vlogic   vlogic  sg13_lv_pmos w=0.6u  l=0.13u
xm40  b_go_n   late_n   vlogic   vlogic  sg13_lv_pmos w=0.6u  l=0.13u
xm41  b_go     b_go_n   vss      vss     sg13_lv_nmos w=0.6u  l=0.13u
xm42  b_go     b_go_n   vlogic   vlogic  sg13_lv_pmos w=1.2u  l=0.13u

* ---------------------------------------------------------------- phase gates
* x1 = go_n and x2 sensed low; x2 = go and x1 sensed low: break before make.
* Each inverter after them drives 290 fF of sg13_hv pre-driver gate.
xm43  a1_gate  a_go_n   a1_stack vss    sg13_lv_nmos w=3u    l=0.13u ng=2
xm44  a1_stack a2_low  vss      vss     sg13_lv_nmos w=3u    l=0.13u ng=2
xm45  a1_gate  a_go_n   vlogic   vlogic  sg13_lv_pmos w=2u    l=0.13u
xm46  a1_gate  a2_low   vlogic   vlogic  sg13_lv_pmos w=2u    l=0.13u
xm47  a1_drive a1_gate  vss      vss     sg13_lv_nmos w=3u    l=0.13u ng=2
xm48  a1_drive a1_gate  vlogic   vlogic  sg13_lv_pmos w=6u    l=0.13u ng=3

xm49  a2_gate  a_go     a2_stack vss    sg13_lv_nmos w=3u    l=0.13u ng=2
xm50  a2_stack a1_low  vss      vss     sg13_lv_nmos w=3u    l=0.13u ng=2
xm51  a2_gate  a_go     vlogic   vlogic  sg13_lv_pmos w=2u    l=0.13u
xm52  a2_gate  a1_low   vlogic   vlogic  sg13_lv_pmos w=2u    l=0.13u
xm53  a2_drive a2_gate  vss      vss     sg13_lv_nmos w=3u    l=0.13u ng=2
xm54  a2_drive a2_gate  vlogic   vlogic  sg13_lv_pmos w=6u    l=0.13u ng=3

xm55  b1_gate  b_go_n   b1_stack vss    sg13_lv_nmos w=3u    l=0.13u ng=2
xm56  b1_stack b2_low  vss      vss     sg13_lv_nmos w=3u    l=0.13u ng=2
xm57  b1_gate  b_go_n   vlogic   vlogic  sg13_lv_pmos w=2u    l=0.13u
xm58  b1_gate  b2_low   vlogic   vlogic  sg13_lv_pmos w=2u    l=0.13u
xm59  b1_drive b1_gate  vss      vss     sg13_lv_nmos w=3u    l=0.13u ng=2
xm60  b1_drive b1_gate  vlogic   vlogic  sg13_lv_pmos w=6u    l=0.13u ng=3

xm61  b2_gate  b_go     b2_stack vss    sg13_lv_nmos w=3u    l=0.13u ng=2
xm62  b2_stack b1_low  vss      vss     sg13_lv_nmos w=3u    l=0.13u ng=2
xm63  b2_gate  b_go     vlogic   vlogic  sg13_lv_pmos w=2u    l=0.13u
xm64  b2_gate  b1_low   vlogic   vlogic  sg13_lv_pmos w=2u    l=0.13u
xm65  b2_drive b2_gate  vss      vss     sg13_lv_nmos w=3u    l=0.13u ng=2
xm66  b2_drive b2_gate  vlogic   vlogic  sg13_lv_pmos w=6u    l=0.13u ng=3

* ---------------------------------------------------------------- stack nodes
* Load each node between stacked devices with a small MIM: with junctions
* alone, a falling gate kicked a released node 0.2 V below ground.
xc_s1  request_s vss cap_cmim w=4u l=4u                          $ 25 fF each
xc_s2  a_go_s1   vss cap_cmim w=4u l=4u
xc_s3  a_go_s2   vss cap_cmim w=4u l=4u
xc_s4  b_go_s1   vss cap_cmim w=4u l=4u
xc_s5  b_go_s2   vss cap_cmim w=4u l=4u
xc_s6  a1_stack vss cap_cmim w=4u l=4u
xc_s7  a2_stack vss cap_cmim w=4u l=4u
xc_s8  b1_stack vss cap_cmim w=4u l=4u
xc_s9  b2_stack vss cap_cmim w=4u l=4u
xc_s10 xnor_n1   vss cap_cmim w=4u l=4u
xc_s11 xnor_n2   vss cap_cmim w=4u l=4u
xc_s12 xnor_p1   vss cap_cmim w=4u l=4u
xc_s13 xnor_p2   vss cap_cmim w=4u l=4u

* ---------------------------------------------------------------- wiring estimate
cw_clk     clk_buf   vss  3f
cw_late    late      vss  3f
cw_late_n  late_n    vss  3f
cw_clk_n   clk_n     vss  3f
cw_request request   vss  2f
cw_a_go    a_go      vss  2f
cw_a_go_n  a_go_n    vss  2f
cw_b_go    b_go      vss  2f
cw_b_go_n  b_go_n    vss  2f
cw_cmp     cmp_clk   vss  5f

.ends clk_driver
