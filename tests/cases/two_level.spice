* ============================================================================
* two_level.spice -- two-level netlist for the flattening tests
* ============================================================================

.subckt cell vdd vss in out
xmn  out  in  vss  vss  sg13_lv_nmos w=1u l=0.13u
xmp  out  in  vdd  vdd  sg13_lv_pmos w=2u l=0.13u
xiso well vdd vss isolbox l=8u w=8u
.ends cell

.subckt pair vdd vss a y
xfirst  vdd vss a   mid cell
xsecond vdd vss mid y   cell
xhv     y   a   0   well2 sg13_hv_nmos w=1u
+ l=0.45u
.ends pair

xtop supply 0 input output pair
