* ============================================================================
* filter.spice -- pi post-filter between pump and pin
* ============================================================================

.subckt filter vss vpump vrail

* ---------------------------------------------------------------- reservoir
* 80 pF in ten 8 pF units; holds a pump packet to about 40 mV at vpump
xcr0 vpump vss cap_cmim w=73u l=73u
xcr1 vpump vss cap_cmim w=73u l=73u
xcr2 vpump vss cap_cmim w=73u l=73u
xcr3 vpump vss cap_cmim w=73u l=73u
xcr4 vpump vss cap_cmim w=73u l=73u
xcr5 vpump vss cap_cmim w=73u l=73u
xcr6 vpump vss cap_cmim w=73u l=73u
xcr7 vpump vss cap_cmim w=73u l=73u
xcr8 vpump vss cap_cmim w=73u l=73u
xcr9 vpump vss cap_cmim w=73u l=73u

* ---------------------------------------------------------------- series arm
* 1.5 kOhm: 75 mV drop at 50 uA; 2 um wide for current density and matching
xrs  vpump vrail vss rppd w=2u l=11.2u b=0

* ---------------------------------------------------------------- output
* 160 pF in twenty 8 pF units; pole with the series arm near 0.66 MHz
xco0  vrail vss cap_cmim w=73u l=73u
xco1  vrail vss cap_cmim w=73u l=73u
xco2  vrail vss cap_cmim w=73u l=73u
xco3  vrail vss cap_cmim w=73u l=73u
xco4  vrail vss cap_cmim w=73u l=73u
xco5  vrail vss cap_cmim w=73u l=73u
xco6  vrail vss cap_cmim w=73u l=73u
xco7  vrail vss cap_cmim w=73u l=73u
xco8  vrail vss cap_cmim w=73u l=73u
xco9  vrail vss cap_cmim w=73u l=73u
xco10 vrail vss cap_cmim w=73u l=73u
xco11 vrail vss cap_cmim w=73u l=73u
xco12 vrail vss cap_cmim w=73u l=73u
xco13 vrail vss cap_cmim w=73u l=73u
xco14 vrail vss cap_cmim w=73u l=73u
xco15 vrail vss cap_cmim w=73u l=73u
xco16 vrail vss cap_cmim w=73u l=73u
xco17 vrail vss cap_cmim w=73u l=73u
xco18 vrail vss cap_cmim w=73u l=73u
xco19 vrail vss cap_cmim w=73u l=73u

* ---------------------------------------------------------------- wire loads
* routing across the 240 pF of MIM
cwp vpump vss 0.5p
cwr vrail vss 1.0p

.ends filter
