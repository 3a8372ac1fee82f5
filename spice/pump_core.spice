* ============================================================================
* pump_core.spice -- two-branch NCP2 charge pump with PGI output stage
* ============================================================================
*
* Each branch: two cross-coupled stages (n1, n2) with dynamic charge-transfer
* switches, then an output switch whose gate go is boosted from a storage node
* ns charged through a PMOS diode from the auxiliary pumped node na.
* Every isolated p-well follows the lower channel terminal of its switch. All
* isolation wells sit on vwell, the higher of vdd and the peak of the storage
* nodes, so no well is ever below its p-well or below the substrate.
*
* Both phases of a branch are low for 1 to 3 ns at each end of a transfer. A
* switch that conducts when such a gap starts keeps its gate-source voltage
* while its drain-source voltage reverses, so each one that must stop then has
* a pull-down gated by a level that does not move with the phases (vpump for
* MS2 as x1 falls, vref for the output switch as x2 falls).

.subckt pump_branch vdd vss x1 x2 vpump vhigh vwell vref

* ---------------------------------------------------------------- pumping capacitors
* A MIM holds at most 5625 um2, so each 8.9 pF stage capacitor is two halves.
xc1a n1  x1  cap_cmim w=77u l=38.5u              $ 8.9 pF first stage
xc1b n1  x1  cap_cmim w=77u l=38.5u
xc2a n2  x2  cap_cmim w=77u l=38.5u              $ 8.9 pF output stage
xc2b n2  x2  cap_cmim w=77u l=38.5u
xca  na  x1  cap_cmim w=26u l=26u                $ 1.0 pF auxiliary, drives g2 and ns
xcs  ns  x2  cap_cmim w=26u l=26u                $ 1.0 pF storage, drives go

* ---------------------------------------------------------------- first stage
xms1 n1  g1    vdd pw1 sg13_hv_nmos w=20u l=0.45u ng=4   $ recharges n1 in the transfer
xmn1 g1  n1    vdd pw1 sg13_hv_nmos w=8u  l=0.45u ng=2   $ turns MS1 off as x1 rises
xmp1 g1  n1    n2  n2  sg13_hv_pmos w=2u  l=0.40u ng=1
xwa1 pw1 n1    vdd pw1 sg13_hv_nmos w=1u  l=0.45u ng=1
xwb1 pw1 g1    n1  pw1 sg13_hv_nmos w=1u  l=0.45u ng=1   $ gate g1: holds pw1 on n1 with |vds| < Vt
xsu1 vdd vdd   n1  pw1 sg13_hv_nmos w=1u  l=0.45u ng=1   $ start-up diode
xi1  pw1 vwell vss isolbox l=21u w=10u   $ drawn size

* ---------------------------------------------------------------- second stage
xms2 n2  g2    n1  pw2 sg13_hv_nmos w=20u l=0.45u ng=4   $ shares n1 into n2 at rest
xmn2 g2  n2    n1  pw2 sg13_hv_nmos w=8u  l=0.45u ng=2
xmf2 g2  vpump n1  pw2 sg13_hv_nmos w=4u  l=0.45u ng=1   $ turns MS2 off as x1 falls
xmp2 g2  n2    na  na  sg13_hv_pmos w=4u  l=0.40u ng=1
xwa2 pw2 n2    n1  pw2 sg13_hv_nmos w=1u  l=0.45u ng=1
xwb2 pw2 g2    n2  pw2 sg13_hv_nmos w=1u  l=0.45u ng=1   $ gate g2: holds pw2 on n2 at rest
xsu2 n1  n1    n2  pw2 sg13_hv_nmos w=1u  l=0.45u ng=1   $ start-up diode
xi2  pw2 vwell vss isolbox l=23.5u w=10u   $ drawn size

* ---------------------------------------------------------------- auxiliary switch and gate drive
xmsa na  go    n2  pw3 sg13_hv_nmos w=2u  l=0.45u ng=1
xmno go  na    n2  pw3 sg13_hv_nmos w=4u  l=0.45u ng=1   $ clamps go to n2 at rest
xmfo go  vref  n2  pw3 sg13_hv_nmos w=24u l=0.45u ng=4   $ drops go within 0.3 ns as x2 falls
xwa3 pw3 na    n2  pw3 sg13_hv_nmos w=1u  l=0.45u ng=1
xwb3 pw3 go    na  pw3 sg13_hv_nmos w=1u  l=0.45u ng=1   $ gate go: holds pw3 on na in the transfer
xsu3 n2  n2    na  pw3 sg13_hv_nmos w=1u  l=0.45u ng=1   $ start-up diode
xi3  pw3 vwell vss isolbox l=22.5u w=10.5u   $ drawn size
xmdc ns  ns    na  ns  sg13_hv_pmos w=4u  l=0.40u ng=1   $ charges ns at rest
xmpo go  na    ns  ns  sg13_hv_pmos w=4u  l=0.40u ng=1   $ passes ns to go in the transfer

* ---------------------------------------------------------------- well supply peak
xmpk ns  vhigh vhigh vwell sg13_hv_pmos w=1u l=0.40u ng=1   $ peak of ns onto vhigh

* ---------------------------------------------------------------- output switch
* Narrow on purpose: the transfer ends within 15 mV at slow_cold, and
* the reverse current in the 0.3 ns before go drops scales with the width.
xmso vpump go    n2    pw4 sg13_hv_nmos w=8u l=0.45u ng=2
xwa4 pw4   vpump n2    pw4 sg13_hv_nmos w=4u l=0.45u ng=1   $ pulls pw4 to n2 as x2 falls
xwb4 pw4   go    vpump pw4 sg13_hv_nmos w=1u l=0.45u ng=1   $ gate go: holds pw4 on vpump in the transfer
xsu4 n2    n2    vpump pw4 sg13_hv_nmos w=1u l=0.45u ng=1   $ start-up diode
xi4  pw4   vwell vss   isolbox l=16u w=9u   $ drawn size

.ends pump_branch

* ---------------------------------------------------------------- top
.subckt pump_core vdd vss a1 a2 b1 b2 vpump
xa vdd vss a1 a2 vpump vhigh vwell vref pump_branch
xb vdd vss b1 b2 vpump vhigh vwell vref pump_branch

* ---------------------------------------------------------------- well supply
* vwell takes vdd with no diode drop until vpump passes vdd, so the p-wells
* held at vdd before enable are never forward; then the pumped peak takes
* over. Gate the vdd side by vpump, not vhigh, to give vwell a DC path.
xmwv vwell vpump vdd   vwell sg13_hv_pmos w=0.5u l=2u ng=1    $ weak: short overlap with xmwh at start-up
xmwh vwell vdd   vhigh vwell sg13_hv_pmos w=2u l=0.40u ng=1
xch  vhigh vss   cap_cmim w=18u l=18u               $ 0.49 pF peak hold
xcw  vwell vss   cap_cmim w=26u l=26u               $ 1.0 pF well reservoir

* ---------------------------------------------------------------- output gate reference
* vref sits about one PMOS threshold above vpump (0.6 V at slow_cold, 0.4 V at
* fast_hot), so xmfo stays off while n2 is above vpump and turns on as soon as
* n2 falls below it. Tie it to vpump, not to vwell: vwell follows the peak of
* ns, which stands further above vpump when the loop holds vpump low, and a
* gate on vwell would then hold the output switch off in the transfer.
xmrf vref  vdd   vwell vwell sg13_hv_pmos w=0.5u l=20u ng=1   $ feed, about 1 uA
xmrc vpump vpump vref  vref  sg13_hv_pmos w=2u   l=0.40u ng=1 $ clamp
xcr  vref  vpump cap_cmim w=26u l=26u               $ 1.0 pF, holds vref against the xmfo gate kick
.ends pump_core
