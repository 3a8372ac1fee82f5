* ============================================================================
* precharge.spice -- rests the rail one threshold below vdd
* ============================================================================
*
* Light on the photodiode draws its current from vrail whether or not the
* pump runs. Without a source the pin falls to the diode's forward voltage
* below ground, and every tap switch whose gate sits at a code pin or at
* vcode then reads past 1.32 V. A clamp to ground cannot help: it holds the
* pin a few millivolts below ground, which is already too far at fast_hot.

.subckt precharge vdd vss vrail

* ---------------------------------------------------------------- diode from vdd
* Gate and drain at vdd: at 50 uA the pin rests at 0.26 V at slow_cold and
* 0.55 V at fast_hot. Once the pump lifts the pin above vdd, vdd is the
* lower terminal and the device is off, with no drive to time.
xmd  vdd  vdd  vrail  vss  sg13_hv_nmos w=40u l=0.45u ng=8   $ sg13_hv: the rail on its source
.ends precharge
