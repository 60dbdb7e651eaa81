* ------------------------------------------------------------------------------
* vm_top_conditions.sp  operating conditions of the vm_top benches
* ------------------------------------------------------------------------------
* The kit's vm_top include (vm_vcm, vm_fs, vm_ibias) comes from the sign-off
* configuration. ki and kq set VCI and VCQ as fractions of full scale, and the
* benches step them with alterparam.
.param ibias = {vm_ibias}
.param ki = 1
.param kq = 1

* ------------------------------------------------------------------------------
* Supply and reference
* ------------------------------------------------------------------------------
vdd    vdd     0       {vdd}
iref   vdd     ibias   {ibias}

* ------------------------------------------------------------------------------
* RF source, 50 ohm behind an ideal DC block
* ------------------------------------------------------------------------------
vrf    rf_emf  0       dc 0  ac 1
rrf    rf_emf  rf_src  50
crf    rf_src  rfin    1

* ------------------------------------------------------------------------------
* Controls from 50 ohm, through bb_mux in functional mode
* ------------------------------------------------------------------------------
vcip   cip_emf 0       {vm_vcm + ki * vm_fs / 2}
vcin   cin_emf 0       {vm_vcm - ki * vm_fs / 2}
vcqp   cqp_emf 0       {vm_vcm + kq * vm_fs / 2}
vcqn   cqn_emf 0       {vm_vcm - kq * vm_fs / 2}
rcip   cip_emf vcip    50
rcin   cin_emf vcin    50
rcqp   cqp_emf vcqp    50
rcqn   cqn_emf vcqn    50
vtest  test    0       0
vtvc   tvc     0       {vm_vcm}

* ------------------------------------------------------------------------------
* Block and load
* ------------------------------------------------------------------------------
xdut   rfin outp outn vcip vcin vcqp vcqn tvc tvc tvc tvc test ibias vdd 0  vm_top
cop    outp    0       50f
con    outn    0       50f
