* ============================================================================
* divider.spice -- trimmed, compensated feedback divider with pump lead
* ============================================================================

* ---------------------------------------------------------------- pass switch
* PMOS only: every tap sits at 0.75 to 0.85 V, where an NMOS would not conduct.
.subckt divider_switch a b on_bar vdd
xp a on_bar b vdd sg13_lv_pmos w=1u l=0.13u
.ends divider_switch

* ---------------------------------------------------------------- 2 to 1
.subckt divider_mux2 in0 in1 out sel selb vdd
x0 in0 out sel  vdd divider_switch
x1 in1 out selb vdd divider_switch
.ends divider_mux2

* ---------------------------------------------------------------- 4 to 1
.subckt divider_mux4 in0 in1 in2 in3 out s0 s0b s1 s1b vdd
x0 in0 in1 m0  s0 s0b vdd divider_mux2
x1 in2 in3 m1  s0 s0b vdd divider_mux2
x2 m0  m1  out s1 s1b vdd divider_mux2
.ends divider_mux4

* ---------------------------------------------------------------- 16 to 1
.subckt divider_mux16 in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 out
+ s0 s0b s1 s1b s2 s2b s3 s3b vdd
x0 in0  in1  in2  in3  m0  s0 s0b s1 s1b vdd divider_mux4
x1 in4  in5  in6  in7  m1  s0 s0b s1 s1b vdd divider_mux4
x2 in8  in9  in10 in11 m2  s0 s0b s1 s1b vdd divider_mux4
x3 in12 in13 in14 in15 m3  s0 s0b s1 s1b vdd divider_mux4
x4 m0   m1   m2   m3   out s2 s2b s3 s3b vdd divider_mux4
.ends divider_mux16

* ---------------------------------------------------------------- divider
.subckt divider vdd vss vpump vrail trim4 trim3 trim2 trim1 trim0 vfb

* top arm: 554 kOhm in four units; narrow, to keep its substrate capacitance
* small against the compensation capacitor
xrt0 vrail t1  vss rppd w=0.5u l=269.3u b=0
xrt1 t1    t2  vss rppd w=0.5u l=269.3u b=0
xrt2 t2    t3  vss rppd w=0.5u l=269.3u b=0
xrt3 t3    p0  vss rppd w=0.5u l=269.3u b=0

* tap string: 31 equal 1.2 kOhm steps of about 10 mV at the rail
xs0  p0  p1  vss rppd w=0.5u l=2.07u b=0
xs1  p1  p2  vss rppd w=0.5u l=2.07u b=0
xs2  p2  p3  vss rppd w=0.5u l=2.07u b=0
xs3  p3  p4  vss rppd w=0.5u l=2.07u b=0
xs4  p4  p5  vss rppd w=0.5u l=2.07u b=0
xs5  p5  p6  vss rppd w=0.5u l=2.07u b=0
xs6  p6  p7  vss rppd w=0.5u l=2.07u b=0
xs7  p7  p8  vss rppd w=0.5u l=2.07u b=0
xs8  p8  p9  vss rppd w=0.5u l=2.07u b=0
xs9  p9  p10 vss rppd w=0.5u l=2.07u b=0
xs10 p10 p11 vss rppd w=0.5u l=2.07u b=0
xs11 p11 p12 vss rppd w=0.5u l=2.07u b=0
xs12 p12 p13 vss rppd w=0.5u l=2.07u b=0
xs13 p13 p14 vss rppd w=0.5u l=2.07u b=0
xs14 p14 p15 vss rppd w=0.5u l=2.07u b=0
xs15 p15 p16 vss rppd w=0.5u l=2.07u b=0
xs16 p16 p17 vss rppd w=0.5u l=2.07u b=0
xs17 p17 p18 vss rppd w=0.5u l=2.07u b=0
xs18 p18 p19 vss rppd w=0.5u l=2.07u b=0
xs19 p19 p20 vss rppd w=0.5u l=2.07u b=0
xs20 p20 p21 vss rppd w=0.5u l=2.07u b=0
xs21 p21 p22 vss rppd w=0.5u l=2.07u b=0
xs22 p22 p23 vss rppd w=0.5u l=2.07u b=0
xs23 p23 p24 vss rppd w=0.5u l=2.07u b=0
xs24 p24 p25 vss rppd w=0.5u l=2.07u b=0
xs25 p25 p26 vss rppd w=0.5u l=2.07u b=0
xs26 p26 p27 vss rppd w=0.5u l=2.07u b=0
xs27 p27 p28 vss rppd w=0.5u l=2.07u b=0
xs28 p28 p29 vss rppd w=0.5u l=2.07u b=0
xs29 p29 p30 vss rppd w=0.5u l=2.07u b=0
xs30 p30 p31 vss rppd w=0.5u l=2.07u b=0

* bottom arm: 269 kOhm in two units, so that code 16 gives exactly a third
xrb0 p31 b1  vss rppd w=0.5u l=261.1u b=0
xrb1 b1  vss vss rppd w=0.5u l=261.1u b=0

* ---------------------------------------------------------------- arm capacitors
* The MIM across each resistor unit supplies the current that the nodes
* below it draw at high frequency (rppd substrate 26 fF at t1 to t3, 25 fF at
* b1, about 100 fF of tap select spread along the string), so every tap
* holds its ratio at all frequencies. Kept small: the arms' capacitance adds
* its own time constant to the rail's response to a code change.
xcat0 vrail t1  cap_cmim w=21.7u l=21.7u                   $ 0.71 pF
xcat1 t1    t2  cap_cmim w=19.6u l=19.6u                   $ 0.58 pF
xcat2 t2    t3  cap_cmim w=17.6u l=17.6u                   $ 0.47 pF
xcat3 t3    p0  cap_cmim w=16u   l=16u                     $ 0.39 pF
xcas  p0    p31 cap_cmim w=24.9u l=24.9u                   $ 0.93 pF across the string
xcab0 p31   b1  cap_cmim w=9.1u  l=9.1u                    $ 0.13 pF
xcab1 b1    vss cap_cmim w=8.1u  l=8.1u                    $ 0.10 pF

* ---------------------------------------------------------------- local supply
* The pump pushes vdd up to 0.2 mV past the supply at fast_hot, and every
* sg13_lv device across vdd and a grounded pin then reads past 1.32 V. Feed
* the code inverters and the switches' wells from vcode, 13 mV below vdd
* and filtered over 20 ns. Keep the bleeder: without it the code pins'
* gate leakage into the wells lifted vcode to 1.32003 V.
xr_code  vdd   vcode  vss rppd w=0.5u l=19.2u b=0          $ 10 kOhm
xr_drain vcode vss    vss rppd w=0.5u l=1920u b=0          $ 1 MOhm, 1.3 uA
xc_code  vcode vss    cap_cmim w=36u l=36u                 $ 2 pF: 85 mV dip at a code step

* ---------------------------------------------------------------- code inverters
* sg13_hv: each has a code pin on its gate, at vdd or vss, facing its
* output at the other rail, with no margin to the sg13_lv limit. The
* comparator pulls vfb 36 mV in 0.2 ns and the on switch's gate passes
* it to its code node: a wide NMOS and a MIM hold each node.
xi0n s0b trim0 vss   vss   sg13_hv_nmos w=4u l=0.45u
xi0p s0b trim0 vcode vcode sg13_hv_pmos w=8u l=0.40u
xi1n s1b trim1 vss   vss   sg13_hv_nmos w=4u l=0.45u
xi1p s1b trim1 vcode vcode sg13_hv_pmos w=8u l=0.40u
xi2n s2b trim2 vss   vss   sg13_hv_nmos w=4u l=0.45u
xi2p s2b trim2 vcode vcode sg13_hv_pmos w=8u l=0.40u
xi3n s3b trim3 vss   vss   sg13_hv_nmos w=4u l=0.45u
xi3p s3b trim3 vcode vcode sg13_hv_pmos w=8u l=0.40u
xi4n s4b trim4 vss   vss   sg13_hv_nmos w=4u l=0.45u
xi4p s4b trim4 vcode vcode sg13_hv_pmos w=8u l=0.40u
xcs0 s0b vss cap_cmim w=8u l=8u                            $ 100 fF each
xcs1 s1b vss cap_cmim w=8u l=8u
xcs2 s2b vss cap_cmim w=8u l=8u
xcs3 s3b vss cap_cmim w=8u l=8u
xcs4 s4b vss cap_cmim w=8u l=8u

* ---------------------------------------------------------------- tap select
* code 0 takes the highest tap (lowest rail), code 31 the lowest
xlo p0  p1  p2  p3  p4  p5  p6  p7  p8  p9  p10 p11 p12 p13 p14 p15 ml
+ trim0 s0b trim1 s1b trim2 s2b trim3 s3b vcode divider_mux16
xhi p16 p17 p18 p19 p20 p21 p22 p23 p24 p25 p26 p27 p28 p29 p30 p31 mh
+ trim0 s0b trim1 s1b trim2 s2b trim3 s3b vcode divider_mux16
xtop ml mh vfb trim4 s4b vcode divider_mux2

* ---------------------------------------------------------------- pump lead
* lead follows vpump within 0.1 us and vrail beyond it, so the comparator
* sees each packet as it lands on the reservoir, 240 ns before the filter
* passes it to vrail, while the mean still comes from vrail.
xclead0 vpump lead  cap_cmim w=36u   l=36u                 $ 1.95 pF
xrlead  lead  vrail vss rppd w=0.5u  l=77u b=0             $ 40 kOhm
xclead1 lead  vfb   cap_cmim w=9u    l=9u                  $ 0.12 pF: 13% of a vpump step at vfb

* ---------------------------------------------------------------- vfb capacitance
* About 0.75 pF holds the comparator's kick to some 40 mV, which its
* reference input matches. With clead1, ccomp makes a third of it, so vfb
* follows vrail at the tap's ratio above the tap select's pole.
xccomp  vrail vfb   cap_cmim w=10u   l=10u                 $ 0.15 pF
xcfb    vfb   vss   cap_cmim w=17.3u l=17.3u               $ 0.45 pF

* ---------------------------------------------------------------- wire loads
cwfb vfb  vss 20f
cwtap ml  vss 5f
cwld lead vss 5f
.ends divider
