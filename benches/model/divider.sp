model block bench: divider ratio at three codes
* ============================================================================
* divider.sp -- tap ratio and string current of the divider, operating points
* ============================================================================
* model/bench.py fills in the dollar fields (Python string.Template); $$ is a dollar.

.include "${header}"
.include "${netlist}"

vdd    vdd    0 {vdd}
vrail  vrail  0 2.4
vpump  vpump  0 2.48
vt4    trim4  0 0
vt3    trim3  0 0
vt2    trim2  0 0
vt1    trim1  0 0
vt0    trim0  0 0
xdut vdd 0 vpump vrail trim4 trim3 trim2 trim1 trim0 vfb divider
cin vfb 0 40f

.control
set codes = ${codes}
foreach code $$codes
  let c  = $$code
  let b4 = ${supply}*(floor(c/16) - 2*floor(c/32))
  let b3 = ${supply}*(floor(c/8) - 2*floor(c/16))
  let b2 = ${supply}*(floor(c/4) - 2*floor(c/8))
  let b1 = ${supply}*(floor(c/2) - 2*floor(c/4))
  let b0 = ${supply}*(c - 2*floor(c/2))
  alter vt4 dc = $$&b4
  alter vt3 dc = $$&b3
  alter vt2 dc = $$&b2
  alter vt1 dc = $$&b1
  alter vt0 dc = $$&b0
  op
  let ratio = v(vfb)/v(vrail)
  let current = -i(vrail)
  echo "ratio_$$code = $$&ratio"
  echo "current_$$code = $$&current"
end
.endc
.end
