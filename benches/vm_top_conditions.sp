* ------------------------------------------------------------------------------
* vm_top_conditions.sp  operating conditions of the vm_top benches
* ------------------------------------------------------------------------------
* The kit's vm_top include (vm_vcm, vm_fs, vm_ibias) comes from the sign-off
* configuration. ki and kq set VCI and VCQ as fractions of full scale, and the
* benches step them with alterparam. The carrier, the second RF tone and the
* baseband tones are zero unless a transient bench sets carrier_v and second_v
* (V at the source EMF) and tone_fs (of full scale).
.param ibias     = {vm_ibias}
.param ki        = 1
.param kq        = 1
.param carrier_v = 0
.param second_v  = 0
.param tone_fs   = 0
.param dc_block  = 1

* ------------------------------------------------------------------------------
* Supply and reference
* ------------------------------------------------------------------------------
vdd    vdd     0       {vdd}
iref   vdd     ibias   {ibias}

* ------------------------------------------------------------------------------
* RF source, 50 ohm behind an ideal DC block
* ------------------------------------------------------------------------------
vrf    rf_emf  rf_two  dc 0  ac 1  sin(0 {carrier_v} 1e9)
vrf2   rf_two  0       dc 0        sin(0 {second_v} 1.005e9)
rrf    rf_emf  rf_src  50
crf    rf_src  rfin    {dc_block}

* ------------------------------------------------------------------------------
* Controls from 50 ohm, through bb_mux in functional mode
* ------------------------------------------------------------------------------
vcip   cip_emf cip_bb  {vm_vcm + ki * vm_fs / 2}
vcin   cin_emf cin_bb  {vm_vcm - ki * vm_fs / 2}
vcqp   cqp_emf 0       {vm_vcm + kq * vm_fs / 2}
vcqn   cqn_emf 0       {vm_vcm - kq * vm_fs / 2}
rcip   cip_emf vcip    50
rcin   cin_emf vcin    50
rcqp   cqp_emf vcqp    50
rcqn   cqn_emf vcqn    50
vtest  test    0       0
vtvc   tvc     0       {vm_vcm}

* ------------------------------------------------------------------------------
* Baseband tones on VCI
* ------------------------------------------------------------------------------
* Five tones of tone_fs times full scale each, split in antiphase over the two
* lines, on the 10 MHz grid of the bbbw bench's 100 ns window.
btip   cip_bb  0       v = {tone_fs * vm_fs / 2} * bbtones(time)
btin   cin_bb  0       v = {-tone_fs * vm_fs / 2} * bbtones(time)
.func bbtones(t) {sin(2 * pi * 10e6 * t) + sin(2 * pi * 50e6 * t) + sin(2 * pi * 100e6 * t)
+ + sin(2 * pi * 200e6 * t) + sin(2 * pi * 400e6 * t)}

* ------------------------------------------------------------------------------
* Block and load
* ------------------------------------------------------------------------------
xdut   rfin outp outn vcip vcin vcqp vcqn tvc tvc tvc tvc test ibias vdd 0  vm_top
cop    outp    0       50f
con    outn    0       50f
