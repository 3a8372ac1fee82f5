* ============================================================================
* trim_limit_cycle.sp -- settling step into a known limit cycle
* ============================================================================
* From 1.6 us a 200 ns limit cycle of mean 2.39375 V, midpoint 2.405 V.
* Each period: 2.390 V for 150 ns, up to 2.420 V in 10 ns, back down in 40 ns.
* The tests run this deck with ngspice in batch mode; it writes trim_limit_cycle.raw.
vrail rail 0 pwl(0n 2.300 1600n 2.300 1601n 2.390 1750n 2.390 1760n 2.420 1800n 2.390 1950n 2.390
+ 1960n 2.420 2000n 2.390 2150n 2.390 2160n 2.420 2200n 2.390 2350n 2.390 2360n 2.420
+ 2400n 2.390 2550n 2.390 2560n 2.420 2600n 2.390 2750n 2.390 2760n 2.420 2800n 2.390
+ 2950n 2.390 2960n 2.420 3000n 2.390)
rload rail 0 1k
.tran 5n 3u
.control
set filetype = binary
run
write trim_limit_cycle.raw v(rail)
.endc
.end
