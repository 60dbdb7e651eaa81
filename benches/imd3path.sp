* imd3path bench of vm_top
* ------------------------------------------------------------------------------
* imd3path.sp  two-tone intermodulation from RFIN through the balun
* ------------------------------------------------------------------------------
.include benches/vm_top_conditions.sp

* ------------------------------------------------------------------------------
* Balun alone
* ------------------------------------------------------------------------------
* A second balun with its own bias network, driven like RFIN and loaded by
* 50 fF on each output in place of the filter, for the balun's own figure.
vra    ra_emf  ra_two  dc 0  sin(0 {carrier_v} 1e9)
vra2   ra_two  0       dc 0  sin(0 {second_v} 1.005e9)
rra    ra_emf  ra_src  50
cra    ra_src  ra_in   {dc_block}
iref2  vdd     ibias2  {ibias}
xbias2 ibias2  vrf2 vsq2 vbp2 ibal2 vdd 0  bias
xbal2  ra_in   bal2p bal2n ibal2 vdd 0  balun
cb2p   bal2p   0       50f
cb2n   bal2n   0       50f

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* The two tones are set from the AC gain of RFIN to the weaker Gilbert input,
* so that together they swing drive_vpp there. imd3path_tran.dat holds the
* last 200 ns of 300 ns, on a 10 ps grid.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set drive_vpp = 0.204
alterparam dc_block = 1n
reset
op
ac lin 2 1000e6 1005e6
let gain_i = vecmin(abs(v(xdut.xcore.oip) - v(xdut.xcore.oin)))
let gain_q = vecmin(abs(v(xdut.xcore.oqp) - v(xdut.xcore.oqn)))
let weaker = gain_i
if gain_q < gain_i
  let weaker = gain_q
end
let amplitude = $drive_vpp / (4 * weaker)
alterparam carrier_v = $&amplitude
alterparam second_v = $&amplitude
reset
tran 10p 300n 100n 10p
linearize v(outp) v(outn) v(xdut.xcore.oip) v(xdut.xcore.oin) v(xdut.xcore.oqp) v(xdut.xcore.oqn) v(xdut.bop) v(xdut.bon) v(bal2p) v(bal2n) v(rf_emf)
let vout = v(outp) - v(outn)
let vgi = v(xdut.xcore.oip) - v(xdut.xcore.oin)
let vgq = v(xdut.xcore.oqp) - v(xdut.xcore.oqn)
let vbal = v(xdut.bop) - v(xdut.bon)
let valone = v(bal2p) - v(bal2n)
let vin = v(rf_emf)
wrdata imd3path_tran.dat vout vgi vgq vbal valone vin
.endc

.end
