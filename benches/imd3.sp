* imd3 bench of vm_core
* ------------------------------------------------------------------------------
* imd3.sp  two-tone intermodulation of the core at maximum gain
* ------------------------------------------------------------------------------
* The kit's vm_top include (vm_vcm, vm_fs, vm_ibias) comes from the sign-off
* configuration. The controls sit at +FS from ideal sources, because vm_core
* has no mux, and IBAL, which feeds the balun's bias, is left open.
.param tone_v = 0

* ------------------------------------------------------------------------------
* Supply, reference and controls
* ------------------------------------------------------------------------------
vdd    vdd     0       {vdd}
iref   vdd     ibias   {vm_ibias}
vcip   vcip    0       {vm_vcm + vm_fs / 2}
vcin   vcin    0       {vm_vcm - vm_fs / 2}
vcqp   vcqp    0       {vm_vcm + vm_fs / 2}
vcqn   vcqn    0       {vm_vcm - vm_fs / 2}

* ------------------------------------------------------------------------------
* Two tones from an ideal differential source
* ------------------------------------------------------------------------------
* Each line carries half of each tone, so tone_v is the differential peak of
* one tone. The AC drive is 1 V differential.
vcm    icm     0       {vdd / 2}
v1p    inp     t2p     dc 0  ac 0.5      sin(0 {tone_v / 2} 1000e6)
v2p    t2p     icm     dc 0              sin(0 {tone_v / 2} 1005e6)
v1n    inn     t2n     dc 0  ac 0.5 180  sin(0 {-tone_v / 2} 1000e6)
v2n    t2n     icm     dc 0              sin(0 {-tone_v / 2} 1005e6)

* ------------------------------------------------------------------------------
* Block and load
* ------------------------------------------------------------------------------
xdut   inp inn vcip vcin vcqp vcqn outp outn ibias ibal vdd 0  vm_core
cop    outp    0       50f
con    outn    0       50f

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* The tone level is set from the AC gain to the weaker Gilbert input, so that
* the two tones together swing drive_vpp there. imd3_tran.dat holds the last
* 200 ns of 300 ns, on a 10 ps grid.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set drive_vpp = 0.204
op
ac lin 2 1000e6 1005e6
let gain_i = vecmin(abs(v(xdut.oip) - v(xdut.oin)))
let gain_q = vecmin(abs(v(xdut.oqp) - v(xdut.oqn)))
let weaker = gain_i
if gain_q < gain_i
  let weaker = gain_q
end
let amplitude = $drive_vpp / (4 * weaker)
alterparam tone_v = $&amplitude
reset
tran 10p 300n 100n 10p
linearize v(outp) v(outn) v(xdut.oip) v(xdut.oin) v(xdut.oqp) v(xdut.oqn) v(inp) v(inn)
let vout = v(outp) - v(outn)
let vgi = v(xdut.oip) - v(xdut.oin)
let vgq = v(xdut.oqp) - v(xdut.oqn)
let vin = v(inp) - v(inn)
wrdata imd3_tran.dat vout vgi vgq vin
.endc

.end
