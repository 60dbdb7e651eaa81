* op bench of vm_top
* ------------------------------------------------------------------------------
* op.sp  supply current at maximum gain and at zero control
* ------------------------------------------------------------------------------
.include benches/vm_top_conditions.sp

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* Each setting's figures are kept in variables, which outlive the op plots.
.control
set num_threads=1
op
let idd_max_ma = -1e3 * i(vdd)
let ptail_max_v = v(vdd) - v(xdut.xcore.xgi.ps)
print idd_max_ma ptail_max_v
set idd_max = "$&idd_max_ma"

alterparam ki = 0
alterparam kq = 0
reset
op
let idd_zero_ma = -1e3 * i(vdd)
let ptail_zero_v = v(vdd) - v(xdut.xcore.xgi.ps)
print idd_zero_ma ptail_zero_v

let idd_ma = idd_zero_ma
if $idd_max > idd_zero_ma
  let idd_ma = $idd_max
end
print idd_ma
.endc

.end
