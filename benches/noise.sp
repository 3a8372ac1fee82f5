bugle_rail divider and filter noise at the pin
* ============================================================================
* noise.sp -- .noise of divider and filter at vrail, code 16
* ============================================================================
* The pump is held at its mean output by a source, so this is the passive
* network's noise alone: the pump's switched-capacitor noise is not in it.
* 160 pF on the pin gives kT/C of 5.1 uV at 27 C, the figure to expect.

.include spice/bugle_rail.spice

* ---------------------------------------------------------------- supply and pump level
vsupply  vdd       0         {vdd}
vpump    vpump     0         dc 2.49 ac 1

* ---------------------------------------------------------------- trim code 16
vtrim4   trim4     0         {vdd}
vtrim3   trim3     0         0
vtrim2   trim2     0         0
vtrim1   trim1     0         0
vtrim0   trim0     0         0

* ---------------------------------------------------------------- filter and divider
xfilter  0         vpump     vrail     filter
xdiv     vdd       0         vpump     vrail     trim4 trim3 trim2 trim1 trim0 vfb divider
* comparator input pair gate, estimated
cinput   vfb       0         10f

* ---------------------------------------------------------------- photodiode load
cload    vrail     0         0.5p
iload    vrail     0         50u

.control
noise v(vrail) vpump dec 20 1k 100meg
setplot noise2
let vn_uv = onoise_total*1e6
echo "vn_uv = $&vn_uv"
* density at 10 kHz, the 21st point of the sweep
setplot noise1
let dens = onoise_spectrum[20]*1e9
let freq = frequency[20]
echo "density_10k_nv = $&dens"
echo "density_frequency_hz = $&freq"
.endc
.end
