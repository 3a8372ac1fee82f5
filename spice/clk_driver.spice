* ============================================================================
* clk_driver.spice -- gated non-overlapping phase drivers for the pump
* ============================================================================
*
* clk_n/clk_buf   buffered clock
* late/late_n     clock delayed 3 ns: gating latches close on its edges
* fire/fire_n     late plus two gates: transfer window of branch A / B
* cmp_clk         XOR of clk_buf and a 3.5 ns copy: pulse after each edge
* en_hold         en with a 60 ns delayed fall: clears both latches
*
* Branch A latch is open while late is low, branch B while late is high.
* Each phase pair is an SR-style break-before-make loop: a phase's second
* edge waits for the sensed 50% point of the other phase of its branch.

.subckt clk_driver vdd vss clk en pump_req a1 a2 b1 b2 cmp_clk

* ---------------------------------------------------------------- clock buffer
xm1   clk_n    clk      vss    vss  sg13_lv_nmos w=0.3u  l=0.13u
xm2   clk_n    clk      vdd    vdd  sg13_lv_pmos w=0.6u  l=0.13u
xm3   clk_buf  clk_n    vss    vss  sg13_lv_nmos w=0.3u  l=0.13u
xm4   clk_buf  clk_n    vdd    vdd  sg13_lv_pmos w=0.6u  l=0.13u

* ---------------------------------------------------------------- delay line
xm5   delay1   clk_buf  vss    vss  sg13_lv_nmos w=0.15u l=1.4u    $ long L: delay tracks the comparator
xm6   delay1   clk_buf  vdd    vdd  sg13_lv_pmos w=0.4u  l=1.4u
xm7   delay2   delay1   vss    vss  sg13_lv_nmos w=0.15u l=1.4u
xm8   delay2   delay1   vdd    vdd  sg13_lv_pmos w=0.4u  l=1.4u
xm9   delay3   delay2   vss    vss  sg13_lv_nmos w=0.15u l=1.4u
xm10  delay3   delay2   vdd    vdd  sg13_lv_pmos w=0.4u  l=1.4u
xm11  late     delay3   vss    vss  sg13_lv_nmos w=0.3u  l=0.13u
xm12  late     delay3   vdd    vdd  sg13_lv_pmos w=0.6u  l=0.13u
xm13  late_n   late     vss    vss  sg13_lv_nmos w=0.3u  l=0.13u
xm14  late_n   late     vdd    vdd  sg13_lv_pmos w=0.6u  l=0.13u
xm15  fire     late_n   vss    vss  sg13_lv_nmos w=0.3u  l=0.13u
xm16  fire     late_n   vdd    vdd  sg13_lv_pmos w=0.6u  l=0.13u
xm17  fire_n   fire     vss    vss  sg13_lv_nmos w=0.3u  l=0.13u
xm18  fire_n   fire     vdd    vdd  sg13_lv_pmos w=0.6u  l=0.13u

* ---------------------------------------------------------------- edge detector
xm19  pulse_late   fire_n      vss  vss  sg13_lv_nmos w=0.15u l=0.8u   $ sets the 3.5 ns pulse width
xm20  pulse_late   fire_n      vdd  vdd  sg13_lv_pmos w=0.4u  l=0.8u
xm21  pulse_late_n pulse_late  vss  vss  sg13_lv_nmos w=0.3u  l=0.13u
xm22  pulse_late_n pulse_late  vdd  vdd  sg13_lv_pmos w=0.6u  l=0.13u
* XNOR: low while clk_buf and pulse_late differ
xm23  pulse_n  clk_buf      xnor_n1  vss  sg13_lv_nmos w=0.6u  l=0.13u
xm24  xnor_n1  pulse_late_n vss      vss  sg13_lv_nmos w=0.6u  l=0.13u
xm25  pulse_n  clk_n        xnor_n2  vss  sg13_lv_nmos w=0.6u  l=0.13u
xm26  xnor_n2  pulse_late   vss      vss  sg13_lv_nmos w=0.6u  l=0.13u
xm27  pulse_n  clk_buf      xnor_p1  vdd  sg13_lv_pmos w=1.2u  l=0.13u
xm28  xnor_p1  pulse_late   vdd      vdd  sg13_lv_pmos w=1.2u  l=0.13u
xm29  pulse_n  clk_n        xnor_p2  vdd  sg13_lv_pmos w=1.2u  l=0.13u
xm30  xnor_p2  pulse_late_n vdd      vdd  sg13_lv_pmos w=1.2u  l=0.13u
xm31  cmp_clk  pulse_n      vss      vss  sg13_lv_nmos w=0.6u  l=0.13u  $ 30 fF comparator clock
xm32  cmp_clk  pulse_n      vdd      vdd  sg13_lv_pmos w=1.2u  l=0.13u

* ---------------------------------------------------------------- enable hold
xm33  en_n     en       vss      vss  sg13_lv_nmos w=0.3u  l=0.13u
xm34  en_n     en       vdd      vdd  sg13_lv_pmos w=0.6u  l=0.13u
xm35  en_hold  en_n     vss      vss  sg13_lv_nmos w=0.15u l=8u     $ slow fall: current half completes
xm36  en_hold  en_n     vdd      vdd  sg13_lv_pmos w=0.6u  l=0.13u
xm37  vss      en_hold  vss      vss  sg13_lv_nmos w=2u    l=2u     $ hold capacitor
xm38  hold_n   en_hold  vss      vss  sg13_lv_nmos w=0.15u l=1u     $ long L: slow input, low crowbar
xm39  hold_n   en_hold  vdd      vdd  sg13_lv_pmos w=0.3u  l=1u
xm40  en_late  hold_n   vss      vss  sg13_lv_nmos w=0.3u  l=0.13u
xm41  en_late  hold_n   vdd      vdd  sg13_lv_pmos w=0.6u  l=0.13u

* ---------------------------------------------------------------- request gate
xm42  request_n  pump_req  request_s  vss  sg13_lv_nmos w=0.6u  l=0.13u
xm43  request_s  en        vss        vss  sg13_lv_nmos w=0.6u  l=0.13u
xm44  request_n  pump_req  vdd        vdd  sg13_lv_pmos w=0.6u  l=0.13u
xm45  request_n  en        vdd        vdd  sg13_lv_pmos w=0.6u  l=0.13u

* ---------------------------------------------------------------- latch A, open while late is low
xm46  a_store    request_n  a_in_p1    vdd  sg13_lv_pmos w=0.6u  l=0.13u
xm47  a_in_p1    late       vdd        vdd  sg13_lv_pmos w=0.6u  l=0.13u
xm48  a_store    request_n  a_in_n1    vss  sg13_lv_nmos w=0.3u  l=0.13u
xm49  a_in_n1    late_n     vss        vss  sg13_lv_nmos w=0.3u  l=0.13u
xm50  a_store_n  a_store    a_clear_s  vss  sg13_lv_nmos w=0.3u  l=0.13u
xm51  a_clear_s  en_late    vss        vss  sg13_lv_nmos w=0.3u  l=0.13u
xm52  a_store_n  a_store    vdd        vdd  sg13_lv_pmos w=0.3u  l=0.13u
xm53  a_store_n  en_late    vdd        vdd  sg13_lv_pmos w=0.3u  l=0.13u
xm54  a_store    a_store_n  a_keep_p1  vdd  sg13_lv_pmos w=0.3u  l=0.13u
xm55  a_keep_p1  late_n     vdd        vdd  sg13_lv_pmos w=0.3u  l=0.13u
xm56  a_store    a_store_n  a_keep_n1  vss  sg13_lv_nmos w=0.15u l=0.13u
xm57  a_keep_n1  late       vss        vss  sg13_lv_nmos w=0.15u l=0.13u

* ---------------------------------------------------------------- latch B, open while late is high
xm58  b_store    request_n  b_in_p1    vdd  sg13_lv_pmos w=0.6u  l=0.13u
xm59  b_in_p1    late_n     vdd        vdd  sg13_lv_pmos w=0.6u  l=0.13u
xm60  b_store    request_n  b_in_n1    vss  sg13_lv_nmos w=0.3u  l=0.13u
xm61  b_in_n1    late       vss        vss  sg13_lv_nmos w=0.3u  l=0.13u
xm62  b_store_n  b_store    b_clear_s  vss  sg13_lv_nmos w=0.3u  l=0.13u
xm63  b_clear_s  en_late    vss        vss  sg13_lv_nmos w=0.3u  l=0.13u
xm64  b_store_n  b_store    vdd        vdd  sg13_lv_pmos w=0.3u  l=0.13u
xm65  b_store_n  en_late    vdd        vdd  sg13_lv_pmos w=0.3u  l=0.13u
xm66  b_store    b_store_n  b_keep_p1  vdd  sg13_lv_pmos w=0.3u  l=0.13u
xm67  b_keep_p1  late       vdd        vdd  sg13_lv_pmos w=0.3u  l=0.13u
xm68  b_store    b_store_n  b_keep_n1  vss  sg13_lv_nmos w=0.15u l=0.13u
xm69  b_keep_n1  late_n     vss        vss  sg13_lv_nmos w=0.15u l=0.13u

* ---------------------------------------------------------------- branch A window
xm70  a_go_n   a_store  a_go_s   vss  sg13_lv_nmos w=0.6u  l=0.13u
xm71  a_go_s   fire     vss      vss  sg13_lv_nmos w=0.6u  l=0.13u
xm72  a_go_n   a_store  vdd      vdd  sg13_lv_pmos w=0.6u  l=0.13u
xm73  a_go_n   fire     vdd      vdd  sg13_lv_pmos w=0.6u  l=0.13u
xm74  a_go     a_go_n   vss      vss  sg13_lv_nmos w=0.3u  l=0.13u
xm75  a_go     a_go_n   vdd      vdd  sg13_lv_pmos w=0.6u  l=0.13u

* ---------------------------------------------------------------- branch B window
xm76  b_go_n   b_store  b_go_s   vss  sg13_lv_nmos w=0.6u  l=0.13u
xm77  b_go_s   fire_n   vss      vss  sg13_lv_nmos w=0.6u  l=0.13u
xm78  b_go_n   b_store  vdd      vdd  sg13_lv_pmos w=0.6u  l=0.13u
xm79  b_go_n   fire_n   vdd      vdd  sg13_lv_pmos w=0.6u  l=0.13u
xm80  b_go     b_go_n   vss      vss  sg13_lv_nmos w=0.3u  l=0.13u
xm81  b_go     b_go_n   vdd      vdd  sg13_lv_pmos w=0.6u  l=0.13u

* ---------------------------------------------------------------- branch A phase gates
xm82  a1_gate      a_go_n       a1_gate_s    vss  sg13_lv_nmos w=1u    l=0.13u
xm83  a1_gate_s    a2_low       vss          vss  sg13_lv_nmos w=1u    l=0.13u
xm84  a1_gate      a_go_n       vdd          vdd  sg13_lv_pmos w=1u    l=0.13u
xm85  a1_gate      a2_low       vdd          vdd  sg13_lv_pmos w=1u    l=0.13u
xm86  a2_gate      a_go         a2_gate_s    vss  sg13_lv_nmos w=1u    l=0.13u
xm87  a2_gate_s    a1_low       vss          vss  sg13_lv_nmos w=1u    l=0.13u
xm88  a2_gate      a_go         vdd          vdd  sg13_lv_pmos w=1u    l=0.13u
xm89  a2_gate      a1_low       vdd          vdd  sg13_lv_pmos w=1u    l=0.13u

* ---------------------------------------------------------------- a1 driver and sense
xm90  a1_pre1      a1_gate      vss          vss  sg13_lv_nmos w=1.5u  l=0.13u
xm91  a1_pre1      a1_gate      vdd          vdd  sg13_lv_pmos w=4u    l=0.13u
xm92  a1_pre2      a1_pre1      vss          vss  sg13_lv_nmos w=6u    l=0.13u ng=3
xm93  a1_pre2      a1_pre1      vdd          vdd  sg13_lv_pmos w=15u   l=0.13u ng=3
xm94  a1           a1_pre2      vss          vss  sg13_lv_nmos w=28u   l=0.13u ng=7     $ 60 ohm, 1 ns edges into 7.6 pF
xm95  a1           a1_pre2      vdd          vdd  sg13_lv_pmos w=70u   l=0.13u ng=14
xm96  a1_sense1    a1           vss          vss  sg13_lv_nmos w=0.3u  l=0.13u
xm97  a1_sense1    a1           vdd          vdd  sg13_lv_pmos w=0.6u  l=0.13u
xm98  a1_sense2    a1_sense1    vss          vss  sg13_lv_nmos w=0.15u l=1u             $ sets the non-overlap
xm99  a1_sense2    a1_sense1    vdd          vdd  sg13_lv_pmos w=0.4u  l=1u
xm100 a1_low       a1_sense2    vss          vss  sg13_lv_nmos w=0.3u  l=0.13u
xm101 a1_low       a1_sense2    vdd          vdd  sg13_lv_pmos w=0.6u  l=0.13u

* ---------------------------------------------------------------- a2 driver and sense
xm102 a2_pre1      a2_gate      vss          vss  sg13_lv_nmos w=1.5u  l=0.13u
xm103 a2_pre1      a2_gate      vdd          vdd  sg13_lv_pmos w=4u    l=0.13u
xm104 a2_pre2      a2_pre1      vss          vss  sg13_lv_nmos w=6u    l=0.13u ng=3
xm105 a2_pre2      a2_pre1      vdd          vdd  sg13_lv_pmos w=15u   l=0.13u ng=3
xm106 a2           a2_pre2      vss          vss  sg13_lv_nmos w=28u   l=0.13u ng=7     $ 60 ohm, 1 ns edges into 7.6 pF
xm107 a2           a2_pre2      vdd          vdd  sg13_lv_pmos w=70u   l=0.13u ng=14
xm108 a2_sense1    a2           vss          vss  sg13_lv_nmos w=0.3u  l=0.13u
xm109 a2_sense1    a2           vdd          vdd  sg13_lv_pmos w=0.6u  l=0.13u
xm110 a2_sense2    a2_sense1    vss          vss  sg13_lv_nmos w=0.15u l=1u             $ sets the non-overlap
xm111 a2_sense2    a2_sense1    vdd          vdd  sg13_lv_pmos w=0.4u  l=1u
xm112 a2_low       a2_sense2    vss          vss  sg13_lv_nmos w=0.3u  l=0.13u
xm113 a2_low       a2_sense2    vdd          vdd  sg13_lv_pmos w=0.6u  l=0.13u

* ---------------------------------------------------------------- branch B phase gates
xm114 b1_gate      b_go_n       b1_gate_s    vss  sg13_lv_nmos w=1u    l=0.13u
xm115 b1_gate_s    b2_low       vss          vss  sg13_lv_nmos w=1u    l=0.13u
xm116 b1_gate      b_go_n       vdd          vdd  sg13_lv_pmos w=1u    l=0.13u
xm117 b1_gate      b2_low       vdd          vdd  sg13_lv_pmos w=1u    l=0.13u
xm118 b2_gate      b_go         b2_gate_s    vss  sg13_lv_nmos w=1u    l=0.13u
xm119 b2_gate_s    b1_low       vss          vss  sg13_lv_nmos w=1u    l=0.13u
xm120 b2_gate      b_go         vdd          vdd  sg13_lv_pmos w=1u    l=0.13u
xm121 b2_gate      b1_low       vdd          vdd  sg13_lv_pmos w=1u    l=0.13u

* ---------------------------------------------------------------- b1 driver and sense
xm122 b1_pre1      b1_gate      vss          vss  sg13_lv_nmos w=1.5u  l=0.13u
xm123 b1_pre1      b1_gate      vdd          vdd  sg13_lv_pmos w=4u    l=0.13u
xm124 b1_pre2      b1_pre1      vss          vss  sg13_lv_nmos w=6u    l=0.13u ng=3
xm125 b1_pre2      b1_pre1      vdd          vdd  sg13_lv_pmos w=15u   l=0.13u ng=3
xm126 b1           b1_pre2      vss          vss  sg13_lv_nmos w=28u   l=0.13u ng=7     $ 60 ohm, 1 ns edges into 7.6 pF
xm127 b1           b1_pre2      vdd          vdd  sg13_lv_pmos w=70u   l=0.13u ng=14
xm128 b1_sense1    b1           vss          vss  sg13_lv_nmos w=0.3u  l=0.13u
xm129 b1_sense1    b1           vdd          vdd  sg13_lv_pmos w=0.6u  l=0.13u
xm130 b1_sense2    b1_sense1    vss          vss  sg13_lv_nmos w=0.15u l=1u             $ sets the non-overlap
xm131 b1_sense2    b1_sense1    vdd          vdd  sg13_lv_pmos w=0.4u  l=1u
xm132 b1_low       b1_sense2    vss          vss  sg13_lv_nmos w=0.3u  l=0.13u
xm133 b1_low       b1_sense2    vdd          vdd  sg13_lv_pmos w=0.6u  l=0.13u

* ---------------------------------------------------------------- b2 driver and sense
xm134 b2_pre1      b2_gate      vss          vss  sg13_lv_nmos w=1.5u  l=0.13u
xm135 b2_pre1      b2_gate      vdd          vdd  sg13_lv_pmos w=4u    l=0.13u
xm136 b2_pre2      b2_pre1      vss          vss  sg13_lv_nmos w=6u    l=0.13u ng=3
xm137 b2_pre2      b2_pre1      vdd          vdd  sg13_lv_pmos w=15u   l=0.13u ng=3
xm138 b2           b2_pre2      vss          vss  sg13_lv_nmos w=28u   l=0.13u ng=7     $ 60 ohm, 1 ns edges into 7.6 pF
xm139 b2           b2_pre2      vdd          vdd  sg13_lv_pmos w=70u   l=0.13u ng=14
xm140 b2_sense1    b2           vss          vss  sg13_lv_nmos w=0.3u  l=0.13u
xm141 b2_sense1    b2           vdd          vdd  sg13_lv_pmos w=0.6u  l=0.13u
xm142 b2_sense2    b2_sense1    vss          vss  sg13_lv_nmos w=0.15u l=1u             $ sets the non-overlap
xm143 b2_sense2    b2_sense1    vdd          vdd  sg13_lv_pmos w=0.4u  l=1u
xm144 b2_low       b2_sense2    vss          vss  sg13_lv_nmos w=0.3u  l=0.13u
xm145 b2_low       b2_sense2    vdd          vdd  sg13_lv_pmos w=0.6u  l=0.13u

.ends clk_driver
