* ============================================================================
* bad_ports.spice -- an instance with one node too few
* ============================================================================

.subckt cell vdd vss in out
xmn  out  in  vss  vss  sg13_lv_nmos w=1u l=0.13u
.ends cell

xtop supply 0 input cell
