pump_core continuous clocking into 54 uA with an 80 pF reservoir
* ============================================================================
* pump.sp -- pump core alone, both branches fire every half
* ============================================================================
*
* Branch A transfers in the first half of each 40 ns period, branch B in the
* second. Per branch: x1 falls at 4 ns, x2 rises at 6 ns, x2 falls at 19 ns,
* x1 rises at 21 ns; edges 1 ns, phase sources through 60 ohm, supply 1 ohm.

.option method=gear reltol=1e-4 rshunt=1e12
.param tper    = 40n
.param tend    = 3u
.param twindow = 0.5u
.param vstart  = {2.5*vdd}
.ic v(vres)={vstart} v(xdut.vwell)={vstart} v(xdut.vhigh)={vstart}
.csparam tper    = {tper}
.csparam tend    = {tend}
.csparam twindow = {twindow}

* ---------------------------------------------------------------- supply and phases
vsupply vsrc 0 {vdd}
rsupply vsrc vdd 1
va1 sa1 0 pulse({vdd} 0 4n  1n 1n 16n {tper})
va2 sa2 0 pulse(0 {vdd} 6n  1n 1n 12n {tper})
vb1 sb1 0 pulse({vdd} 0 24n 1n 1n 16n {tper})
vb2 sb2 0 pulse(0 {vdd} 26n 1n 1n 12n {tper})
ra1 sa1 a1 60
ra2 sa2 a2 60
rb1 sb1 b1 60
rb2 sb2 b2 60

* ---------------------------------------------------------------- device under test
xdut vdd 0 a1 a2 b1 b2 vpump pump_core

* ---------------------------------------------------------------- reservoir and load
* Precharge the reservoir near its settled level to shorten the run.
vmeter vpump vres 0
xres0 vres 0 cap_cmim w=73u l=73u
xres1 vres 0 cap_cmim w=73u l=73u
xres2 vres 0 cap_cmim w=73u l=73u
xres3 vres 0 cap_cmim w=73u l=73u
xres4 vres 0 cap_cmim w=73u l=73u
xres5 vres 0 cap_cmim w=73u l=73u
xres6 vres 0 cap_cmim w=73u l=73u
xres7 vres 0 cap_cmim w=73u l=73u
xres8 vres 0 cap_cmim w=73u l=73u
xres9 vres 0 cap_cmim w=73u l=73u
cwire vres 0 0.5p
iload vres 0 54u

* ---------------------------------------------------------------- threshold references
* Biased as the switches conduct: bulk on source, 50 mV across the channel.
vvtg vtg 0 1.5
vvtd vtd 0 0.05
xvt2 vtd vtg 0 0 sg13_hv_nmos w=20u l=0.45u ng=4
xvto vtd vtg 0 0 sg13_hv_nmos w=20u l=0.45u ng=4

.tran 20p {tend} 0 50p
.save v(vdd) v(vsrc) v(a1) v(a2) v(vpump) v(vres) v(sa1) v(sa2) v(sb1) v(sb2)
.save i(vmeter) i(vsupply) i(va1) i(va2) i(vb1) i(vb2)
.save v(xdut.vhigh) v(xdut.vwell) v(xdut.vref)
.save v(xdut.xa.n1) v(xdut.xa.n2) v(xdut.xa.na) v(xdut.xa.ns) v(xdut.xa.go)
.save v(xdut.xa.g1) v(xdut.xa.g2)
.save v(xdut.xa.pw1) v(xdut.xa.pw2) v(xdut.xa.pw3) v(xdut.xa.pw4)
.save v(xdut.xb.n1) v(xdut.xb.n2) v(xdut.xb.na) v(xdut.xb.ns) v(xdut.xb.go)
.save v(xdut.xb.g1) v(xdut.xb.g2)
.save v(xdut.xb.pw1) v(xdut.xb.pw2) v(xdut.xb.pw3) v(xdut.xb.pw4)
.save @n.xdut.xa.xmso.nsg13_hv_nmos[ids]
.save @n.xvt2.nsg13_hv_nmos[vth] @n.xvto.nsg13_hv_nmos[vth]

.control
run
let begin = tend - twindow
let vddn  = v(vdd)[0]

* ---------------------------------------------------------------- output level
meas tran vpump_v avg v(vres) from=$&begin to=$&tend
meas tran vpump_min_v min v(vres) from=$&begin to=$&tend
meas tran vpump_max_v max v(vres) from=$&begin to=$&tend
meas tran vpump_early_v avg v(vres) from=1u to=1.5u
let drift = vpump_v - vpump_early_v
echo "vpump_drift_v = $&drift"

* ---------------------------------------------------------------- output switch charge
* The model gives the channel current unsigned: take its direction from the
* channel terminals, forward from n2 into vpump. All reverse charge in the
* window counts, wherever in the cycle it flows.
let forward  = @n.xdut.xa.xmso.nsg13_hv_nmos[ids]*(2*(v(xdut.xa.n2) gt v(vpump)) - 1)
let ahead    = 0.5*(forward + abs(forward))
let backward = 0.5*(abs(forward) - forward)
meas tran charge_forward  integ ahead    from=$&begin to=$&tend
meas tran charge_backward integ backward from=$&begin to=$&tend
let reverse_share = charge_backward/charge_forward
echo "reverse_share = $&reverse_share"
let packets = twindow/tper
let packet_pc = 1e12*charge_forward/packets
echo "packet_pc = $&packet_pc"

* ---------------------------------------------------------------- supply energy
let psupply = -v(vsrc)*i(vsupply)
let pphase  = -v(sa1)*i(va1) - v(sa2)*i(va2) - v(sb1)*i(vb1) - v(sb2)*i(vb2)
let pout    = v(vres)*i(vmeter)
meas tran energy_supply integ psupply from=$&begin to=$&tend
meas tran energy_phase  integ pphase  from=$&begin to=$&tend
meas tran energy_out    integ pout    from=$&begin to=$&tend
let efficiency = energy_out/(energy_supply + energy_phase)
echo "efficiency = $&efficiency"

* ---------------------------------------------------------------- gate overdrive
* Least gate voltage over the lower channel terminal, less the threshold of
* a reference switch, while the phases hold the switch's conduction window.
let steady   = time ge begin
let transfer = steady * (v(a1) le 0.05*vddn) * (v(a2) ge 0.95*vddn)
let rest     = steady * (v(a1) ge 0.95*vddn) * (v(a2) le 0.05*vddn)
let vth_ms2  = @n.xvt2.nsg13_hv_nmos[vth][length(time) - 1]
let vth_out  = @n.xvto.nsg13_hv_nmos[vth][length(time) - 1]
let low_ms1  = 0.5*(v(xdut.xa.n1) + v(vdd) - abs(v(xdut.xa.n1) - v(vdd)))
let low_ms2  = 0.5*(v(xdut.xa.n1) + v(xdut.xa.n2) - abs(v(xdut.xa.n1) - v(xdut.xa.n2)))
let low_msa  = 0.5*(v(xdut.xa.na) + v(xdut.xa.n2) - abs(v(xdut.xa.na) - v(xdut.xa.n2)))
let low_out  = 0.5*(v(vpump) + v(xdut.xa.n2) - abs(v(vpump) - v(xdut.xa.n2)))
let overdrive_ms1_v = vecmin((v(xdut.xa.g1) - low_ms1)*transfer + 10*(1 - transfer)) - vth_ms2
let overdrive_ms2_v = vecmin((v(xdut.xa.g2) - low_ms2)*rest     + 10*(1 - rest))     - vth_ms2
let overdrive_msa_v = vecmin((v(xdut.xa.go) - low_msa)*transfer + 10*(1 - transfer)) - vth_out
let overdrive_out_v = vecmin((v(xdut.xa.go) - low_out)*transfer + 10*(1 - transfer)) - vth_out
echo "vth_switch_v = $&vth_out"
echo "overdrive_ms1_v = $&overdrive_ms1_v"
echo "overdrive_ms2_v = $&overdrive_ms2_v"
echo "overdrive_msa_v = $&overdrive_msa_v"
echo "overdrive_out_v = $&overdrive_out_v"

* ---------------------------------------------------------------- node levels
meas tran n2_peak_v  max v(xdut.xa.n2) from=$&begin to=$&tend
meas tran na_peak_v  max v(xdut.xa.na) from=$&begin to=$&tend
meas tran ns_peak_v  max v(xdut.xa.ns) from=$&begin to=$&tend
meas tran go_peak_v  max v(xdut.xa.go) from=$&begin to=$&tend
meas tran vwell_v    avg v(xdut.vwell) from=$&begin to=$&tend

* ---------------------------------------------------------------- terminal-pair stress
* Largest spread of the four terminals (drain gate source bulk) of every MOS
* device of both branches and of the shared well and reference devices, over
* the settled window.
let vmax_hv_v = 0
set worst = none
set devices = ( ms1 mn1 mp1 wa1 wb1 su1 ms2 mn2 mf2 mp2 wa2 wb2 su2 msa mno mfo wa3 wb3 su3 mdc mpo mpk mso wa4 wb4 su4 )
* Spell each branch's prefix out, so that the extracted netlist's flat names
* (xdut.xa_n1) replace it as they replace every literal probe.
foreach p xdut.xa. xdut.xb.
  set terminals = ( {$p}n1 {$p}g1 vdd {$p}pw1  {$p}g1 {$p}n1 vdd {$p}pw1  {$p}g1 {$p}n1 {$p}n2 {$p}n2  {$p}pw1 {$p}n1 vdd {$p}pw1  {$p}pw1 {$p}g1 {$p}n1 {$p}pw1  vdd vdd {$p}n1 {$p}pw1  {$p}n2 {$p}g2 {$p}n1 {$p}pw2  {$p}g2 {$p}n2 {$p}n1 {$p}pw2  {$p}g2 vpump {$p}n1 {$p}pw2  {$p}g2 {$p}n2 {$p}na {$p}na  {$p}pw2 {$p}n2 {$p}n1 {$p}pw2  {$p}pw2 {$p}g2 {$p}n2 {$p}pw2  {$p}n1 {$p}n1 {$p}n2 {$p}pw2  {$p}na {$p}go {$p}n2 {$p}pw3  {$p}go {$p}na {$p}n2 {$p}pw3  {$p}go xdut.vref {$p}n2 {$p}pw3  {$p}pw3 {$p}na {$p}n2 {$p}pw3  {$p}pw3 {$p}go {$p}na {$p}pw3  {$p}n2 {$p}n2 {$p}na {$p}pw3  {$p}ns {$p}ns {$p}na {$p}ns  {$p}go {$p}na {$p}ns {$p}ns  {$p}ns xdut.vhigh xdut.vhigh xdut.vwell  vpump {$p}go {$p}n2 {$p}pw4  {$p}pw4 vpump {$p}n2 {$p}pw4  {$p}pw4 {$p}go vpump {$p}pw4  {$p}n2 {$p}n2 vpump {$p}pw4 )
  let k = 0
  while k lt 26
    let j  = k + 1
    let i0 = 4*k + 1
    let i1 = 4*k + 2
    let i2 = 4*k + 3
    let i3 = 4*k + 4
    set d = $terminals[$&i0]
    set g = $terminals[$&i1]
    set s = $terminals[$&i2]
    set b = $terminals[$&i3]
    let hi = 0.5*(v($d) + v($g) + abs(v($d) - v($g)))
    let hi = 0.5*(hi + v($s) + abs(hi - v($s)))
    let hi = 0.5*(hi + v($b) + abs(hi - v($b)))
    let lo = 0.5*(v($d) + v($g) - abs(v($d) - v($g)))
    let lo = 0.5*(lo + v($s) - abs(lo - v($s)))
    let lo = 0.5*(lo + v($b) - abs(lo - v($b)))
    let spread = vecmax((hi - lo)*steady)
    if spread gt vmax_hv_v
      let vmax_hv_v = spread
      set worst = {$p}$devices[$&j]
    end
    let k = k + 1
  end
end
set devices = ( mwv mwh mrf mrc )
set terminals = ( xdut.vwell vpump vdd xdut.vwell  xdut.vwell vdd xdut.vhigh xdut.vwell  xdut.vref vdd xdut.vwell xdut.vwell  vpump vpump xdut.vref xdut.vref )
let k = 0
while k lt 4
  let j  = k + 1
  let i0 = 4*k + 1
  let i1 = 4*k + 2
  let i2 = 4*k + 3
  let i3 = 4*k + 4
  set d = $terminals[$&i0]
  set g = $terminals[$&i1]
  set s = $terminals[$&i2]
  set b = $terminals[$&i3]
  let hi = 0.5*(v($d) + v($g) + abs(v($d) - v($g)))
  let hi = 0.5*(hi + v($s) + abs(hi - v($s)))
  let hi = 0.5*(hi + v($b) + abs(hi - v($b)))
  let lo = 0.5*(v($d) + v($g) - abs(v($d) - v($g)))
  let lo = 0.5*(lo + v($s) - abs(lo - v($s)))
  let lo = 0.5*(lo + v($b) - abs(lo - v($b)))
  let spread = vecmax((hi - lo)*steady)
  if spread gt vmax_hv_v
    let vmax_hv_v = spread
    set worst = $devices[$&j]
  end
  let k = k + 1
end
echo "vmax_hv_v = $&vmax_hv_v"
echo "worst device: $worst"

* ---------------------------------------------------------------- junction forward bias
* Each p-well over the isolation well around it.
let well_forward_v = -10
foreach well xdut.xa.pw1 xdut.xa.pw2 xdut.xa.pw3 xdut.xa.pw4 xdut.xb.pw1 xdut.xb.pw2 xdut.xb.pw3 xdut.xb.pw4
  let bias = vecmax((v($well) - v(xdut.vwell))*steady - 10*(1 - steady))
  if bias gt well_forward_v
    let well_forward_v = bias
  end
end
echo "well_forward_v = $&well_forward_v"
.endc
.end
