* ============================================================================
* phase_driver.spice -- sg13_hv input, bottom-plate and sense stages
* ============================================================================
*
* The phases swing to vdd and the pump's capacitors kick them past both
* rails, so every device that touches a phase, a pin or vdd here is sg13_hv.
* The few sg13_lv pull-ups sit on vlogic, the clock driver's local supply,
* and their gates see vlogic nodes only.

.subckt phase_stage vdd vss vlogic drive phase low

* ---------------------------------------------------------------- pre-driver
* Taper of about 4 into 1.2 pF of output gate. drive swings to vlogic only,
* which keeps xmp2 off by 0.6 V of threshold.
xmp1  boost  drive  vss    vss    sg13_hv_nmos w=36u  l=0.45u ng=6
xmp2  boost  drive  vdd    vdd    sg13_hv_pmos w=90u  l=0.40u ng=18

* ---------------------------------------------------------------- bottom-plate stage
* About 60 ohm down and 75 ohm up at slow_cold into 9 pF of pump capacitor.
* A third more width gave faster edges but cost two points of efficiency at
* tt in gate charge.
xmo1  phase  boost  vss    vss    sg13_hv_nmos w=120u l=0.45u ng=24
xmo2  phase  boost  vdd    vdd    sg13_hv_pmos w=375u l=0.40u ng=75

* ---------------------------------------------------------------- sense
* low rises once drive has fallen and the phase is below the NMOS threshold.
* Gate the pull-up by drive, not by the phase, so that it can be sg13_lv on
* vlogic: an sg13_hv PMOS there trips only near 0.3 V at slow_cold.
xms1  low    phase  vss    vss    sg13_hv_nmos w=0.6u l=0.45u
xms2  low    drive  vlogic vlogic sg13_lv_pmos w=0.3u l=0.13u
xcs   low    vss    cap_cmim w=4u l=4u                           $ 25 fF

cw_boost boost vss 20f
.ends phase_stage

* ---------------------------------------------------------------- four phases
.subckt phase_driver vdd vss vlogic clk en clk_n en_n a1_drive a2_drive b1_drive b2_drive
+ a1 a2 b1 b2 a1_low a2_low b1_low b2_low

* ---------------------------------------------------------------- inputs
* clk_n is one sg13_hv inverter on vlogic: with the pin at vdd its PMOS is
* off by vdd less vlogic, so nothing fights the pull-down and the clock
* needs no ratioed shifter, which drew current at every edge.
xmc3 clk_n   clk     vss    vss    sg13_hv_nmos w=2u   l=0.45u
xmc5 clk_n   clk     vlogic vlogic sg13_hv_pmos w=4u   l=0.40u   $ 2.2 ns rise at tt into 110 fF
* en keeps the ratioed shifter: it switches only at enable.
xme1 en_hv   en      vss    vss    sg13_hv_nmos w=0.6u l=0.45u
xme2 en_hv   en      vdd    vdd    sg13_hv_pmos w=1.2u l=0.40u
xme3 en_n    en      vss    vss    sg13_hv_nmos w=1u   l=0.45u
xme4 en_p    en_hv   vss    vss    sg13_hv_nmos w=1u   l=0.45u
xme5 en_n    en_p    vlogic vlogic sg13_lv_pmos w=0.3u l=0.13u
xme6 en_p    en_n    vlogic vlogic sg13_lv_pmos w=0.3u l=0.13u
* Hold the pins' kicks through the gate-drain capacitance off vlogic.
xcc  clk_n   vss cap_cmim w=8u l=8u                              $ 100 fF
xce  en_n    vss cap_cmim w=6u l=6u
xcq  en_p    vss cap_cmim w=6u l=6u

xa1 vdd vss vlogic a1_drive a1 a1_low phase_stage
xa2 vdd vss vlogic a2_drive a2 a2_low phase_stage
xb1 vdd vss vlogic b1_drive b1 b1_low phase_stage
xb2 vdd vss vlogic b2_drive b2 b2_low phase_stage

* ---------------------------------------------------------------- supply decoupling
* Each edge draws 10 pC from vdd within a nanosecond; hold it here, not
* through the supply's source resistance.
xcd0 vdd vss cap_cmim w=73u l=73u                                $ 8 pF each
xcd1 vdd vss cap_cmim w=73u l=73u
.ends phase_driver
