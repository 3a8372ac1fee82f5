* ============================================================================
* photodiode.inc -- photodiode at the pin: light, junction, capacitance
* ============================================================================
* The including deck sets the photocurrent on node light, in uA. The diode
* draws it whether or not the rail is up, and its own junction, anode at
* ground, is all that stops the pin below ground. vload carries the current
* that the rail delivers to it.

.model photodiode d(is=1e-15)
cload    vrail     0         0.5p
vload    vrail     load      0
bphoto   load      0         i = 1u*v(light)
dphoto   0         load      photodiode
