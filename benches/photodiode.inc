* ============================================================================
* photodiode.inc -- photodiode at the pin: junction, capacitance, ammeter
* ============================================================================
* The including deck draws the photocurrent from node load with its own
* source iphoto. The diode draws it whether or not the rail is up, and its
* own junction, anode at ground, is all that stops the pin below ground.
* vload carries the current that the rail delivers to the photodiode.

.model photodiode d(is=1e-15)
cload    vrail     0         0.5p
vload    vrail     load      0
dphoto   0         load      photodiode
