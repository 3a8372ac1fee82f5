* ============================================================================
* comparator.spice -- StrongARM comparator with held output
* ============================================================================
* pump_req is high while inp > inn, decided in every cmp_clk pulse and held
* between decisions. Dynamic only: no static current path.
*
* Everything runs from vdd_local, about 80 mV below vdd at the fast corner:
* released nodes are still kicked 10 to 40 mV past their rail, and the drop
* keeps them inside the 1.32 V device limit.

.subckt comparator vdd vss cmp_clk inp inn pump_req

* ---------------------------------------------------------------- local supply
* 8 uA mean at the fast corner through about 10 kOhm; 10 pF holds the
* 160 fC that each decision draws to a 16 mV dip.
xr_local    vdd       vdd_local vss        rppd     w=0.5u l=17u b=0
xc_local    vdd_local vss       cap_cmim   w=80u    l=80u

* ---------------------------------------------------------------- clock buffer
* The weak pull-up ramps the tail gate over about 0.4 ns: a faster turn-on
* pushes the input pair's channel charge onto the reset drains, 190 mV past
* the rail with a 0.1 ns clock edge.
xm_clock_n  clock_bar cmp_clk   vss        vss        sg13_lv_nmos w=0.5u  l=0.13u
xm_clock_p  clock_bar cmp_clk   vdd_local  vdd_local  sg13_lv_pmos w=1u    l=0.13u
xm_eval_n   evaluate  clock_bar vss        vss        sg13_lv_nmos w=0.3u  l=0.13u   $ small: little charge left on release
xm_eval_p   evaluate  clock_bar vdd_local  vdd_local  sg13_lv_pmos w=0.15u l=0.13u   $ ramp rate; long L would kick evaluate

* ---------------------------------------------------------------- tail
xm_tail     tail      evaluate  vss        vss        sg13_lv_nmos w=4u    l=0.13u ng=2

* ---------------------------------------------------------------- input pair
* Short and wide: same 4.8 um2 for 2.5 mV pair sigma, half the channel
* charge per unit of drain capacitance of a 0.6 um device.
xm_inp      drain_p   ref_gate  tail       vss        sg13_lv_nmos w=24u   l=0.2u  ng=12
xm_inn      drain_n   inn       tail       vss        sg13_lv_nmos w=24u   l=0.2u  ng=12

* ---------------------------------------------------------------- input balance
* The tail's turn-on kicks both gates down through the pair's gate
* capacitance. vfb holds about 0.75 pF behind the tap select's 20 to 50 kOhm,
* so give inp the same: a resistor that keeps the reference's source from
* restoring the gate before the latch decides, and a matching MIM.
xr_ref      inp       ref_gate  vss        rppd     w=0.5u l=38u b=0       $ 20 kOhm
xc_balance  ref_gate  vss       cap_cmim   w=22.4u  l=22.4u                 $ 0.76 pF

* ---------------------------------------------------------------- regenerative latch
xm_latch_np latch_p   latch_n   drain_p    vss        sg13_lv_nmos w=2u    l=0.13u ng=2
xm_latch_nn latch_n   latch_p   drain_n    vss        sg13_lv_nmos w=2u    l=0.13u ng=2
xm_latch_pp latch_p   latch_n   vdd_local  vdd_local  sg13_lv_pmos w=2u    l=0.13u ng=2
xm_latch_pn latch_n   latch_p   vdd_local  vdd_local  sg13_lv_pmos w=2u    l=0.13u ng=2

* ---------------------------------------------------------------- reset
* Equalise the latch nodes as they reset: the winner shares charge with the
* rising loser instead of being kicked above the rail by it.
xm_reset_lp latch_p   evaluate  vdd_local  vdd_local  sg13_lv_pmos w=0.6u  l=0.13u
xm_reset_ln latch_n   evaluate  vdd_local  vdd_local  sg13_lv_pmos w=0.6u  l=0.13u
xm_equalize latch_p   evaluate  latch_n    vdd_local  sg13_lv_pmos w=0.6u  l=0.13u
xm_reset_dp drain_p   evaluate  vdd_local  vdd_local  sg13_lv_pmos w=0.3u  l=0.13u
xm_reset_dn drain_n   evaluate  vdd_local  vdd_local  sg13_lv_pmos w=0.3u  l=0.13u

* ---------------------------------------------------------------- set and clear
* Buffer the latch nodes: a latch on them loads them by a state-dependent
* gate capacitance and gave 5 to 10 mV of hysteresis. The threshold is
* skewed low so the common-mode dip before regeneration is ignored.
xm_set_n    set       latch_p   vss        vss        sg13_lv_nmos w=1u    l=0.13u
xm_set_p    set       latch_p   vdd_local  vdd_local  sg13_lv_pmos w=1u    l=0.13u
xm_clear_n  clear     latch_n   vss        vss        sg13_lv_nmos w=1u    l=0.13u
xm_clear_p  clear     latch_n   vdd_local  vdd_local  sg13_lv_pmos w=1u    l=0.13u
xm_set_bn   set_bar   set       vss        vss        sg13_lv_nmos w=0.3u  l=0.13u
xm_set_bp   set_bar   set       vdd_local  vdd_local  sg13_lv_pmos w=0.3u  l=0.13u
xm_clear_bn clear_bar clear     vss        vss        sg13_lv_nmos w=0.3u  l=0.13u
xm_clear_bp clear_bar clear     vdd_local  vdd_local  sg13_lv_pmos w=0.3u  l=0.13u

* ---------------------------------------------------------------- output latch
* Both nodes are driven both ways, so the weak keepers hold the state and
* no node floats between stacked devices. Small drivers: a larger pull-up
* leaves its channel charge on state when it releases.
xm_sb_down  state_bar set       vss        vss        sg13_lv_nmos w=0.5u  l=0.13u
xm_sb_up    state_bar clear_bar vdd_local  vdd_local  sg13_lv_pmos w=0.3u  l=0.13u
xm_st_down  state     clear     vss        vss        sg13_lv_nmos w=0.5u  l=0.13u
xm_st_up    state     set_bar   vdd_local  vdd_local  sg13_lv_pmos w=0.3u  l=0.13u
xm_sb_keepn state_bar state     vss        vss        sg13_lv_nmos w=0.15u l=0.13u
xm_sb_keepp state_bar state     vdd_local  vdd_local  sg13_lv_pmos w=0.15u l=0.13u
xm_st_keepn state     state_bar vss        vss        sg13_lv_nmos w=0.15u l=0.13u
xm_st_keepp state     state_bar vdd_local  vdd_local  sg13_lv_pmos w=0.15u l=0.13u

* ---------------------------------------------------------------- output
xm_out_n    pump_req  state_bar vss        vss        sg13_lv_nmos w=1u    l=0.13u
xm_out_p    pump_req  state_bar vdd_local  vdd_local  sg13_lv_pmos w=2u    l=0.13u

* ---------------------------------------------------------------- wiring estimate
cw_clock    clock_bar vss       2f
cw_evaluate evaluate  vss       3f
cw_latch_p  latch_p   vss       2f
cw_latch_n  latch_n   vss       2f
cw_set      set       vss       1f
cw_clear    clear     vss       1f
cw_set_bar  set_bar   vss       2f
cw_clear_b  clear_bar vss       2f
cw_state    state     vss       5f
cw_state_b  state_bar vss       5f
cw_out      pump_req  vss       10f

.ends comparator
