model block bench: filter resistance and capacitors
* ============================================================================
* filter.sp -- series resistance and both capacitors of the pi filter
* ============================================================================
* model/bench.py fills in the dollar fields (Python string.Template); $$ is a dollar.
* Each side is driven in turn at 100 kHz with the other held: the real part
* of its current gives the series resistance, the imaginary part its
* capacitance.

.include "${header}"
.include "${netlist}"

vpump  vpump  0 dc 2.48 ac 1
vrail  vrail  0 dc 2.40 ac 0
xdut 0 vpump vrail filter

.control
ac lin 1 100k 100k
let resistance = 1/real(-i(vpump))
let reservoir  = imag(-i(vpump))/(2*pi*100k)
echo "filter_resistance = $$&resistance"
echo "reservoir = $$&reservoir"
alter vpump ac = 0
alter vrail ac = 1
ac lin 1 100k 100k
let output = imag(-i(vrail))/(2*pi*100k)
echo "output_capacitance = $$&output"
.endc
.end
