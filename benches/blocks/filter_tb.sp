bugle_rail filter drop, pole and capacitances
* ============================================================================
* filter_tb.sp -- pi filter drop, pole and capacitances
* ============================================================================
* The first copy carries the rail's load (50 uA, 0.5 pF, divider at code 16
* with its pump lead on vpump) and gives the drop and the transfer from vpump
* to vrail. The other two copies take each capacitance from the node's
* impedance at 100 MHz, where the 1.5 kOhm arm is a hundred times the
* capacitor's reactance.

* ---------------------------------------------------------------- supply
vsupply  vdd       0         {vdd}

* ---------------------------------------------------------------- loaded filter
vpump    vpump     0         dc 2.49 ac 1
xfilter  0         vpump     vrail     filter
vtrim4   trim4     0         {vdd}
vtrim3   trim3     0         0
vtrim2   trim2     0         0
vtrim1   trim1     0         0
vtrim0   trim0     0         0
xdiv     vdd       0         vpump     vrail     trim4 trim3 trim2 trim1 trim0 vfb divider
cinput   vfb       0         10f                                 $ comparator input pair, estimated
cload    vrail     0         0.5p
iload    vrail     0         50u

* ---------------------------------------------------------------- reservoir probe
* vrail held by a source; vpump reaches DC through the series arm alone
vrail2   vrail2    0         dc 2.41 ac 0
xfilter2 0         vpump2    vrail2    filter
iprobe2  0         vpump2    dc 0 ac 1

* ---------------------------------------------------------------- output probe
vpump3   vpump3    0         dc 2.49 ac 0
xfilter3 0         vpump3    vrail3    filter
iprobe3  0         vrail3    dc 0 ac 1

.control
op
let drop = v(vpump) - v(vrail)
let current = -i(vpump)
let drop_mv = drop*1e3
let load_ua = current*1e6
let series_kohm = drop/current*1e-3
echo "drop_mv = $&drop_mv"
echo "load_ua = $&load_ua"
echo "series_kohm = $&series_kohm"

ac dec 50 10k 200meg
let gain = mag(v(vrail))
let gain_dc = gain[0]
let relative = gain/gain_dc
meas ac pole_hz when relative=0.70711
let pole_mhz = pole_hz*1e-6
echo "pole_mhz = $&pole_mhz"
let gain_db = db(relative)
meas ac gain_6mhz_db  find gain_db at=6.25meg
meas ac gain_50mhz_db find gain_db at=50meg

* ---------------------------------------------------------------- capacitances at 100 MHz
let reservoir_z = mag(v(vpump2))
let output_z    = mag(v(vrail3))
meas ac z_reservoir find reservoir_z at=100meg
meas ac z_output    find output_z    at=100meg
let reservoir_pf = 1e12/(2*pi*100e6*z_reservoir)
let output_pf    = 1e12/(2*pi*100e6*z_output)
echo "reservoir_pf = $&reservoir_pf"
echo "output_pf = $&output_pf"
.endc
.end
