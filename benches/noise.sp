* noise bench of vm_top
* ------------------------------------------------------------------------------
* noise.sp  differential output noise at 1 GHz, maximum gain
* ------------------------------------------------------------------------------
.include benches/vm_top_conditions.sp

* ------------------------------------------------------------------------------
* Output impedance probe
* ------------------------------------------------------------------------------
* An ideal current source adds no noise and no load, so it stays in the noise
* run at zero and drives 1 A only in the AC run that follows.
izout  0       outp    dc 0  ac 0

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* The summary argument of 1 keeps each generator's contribution (V/rtHz at the
* output) in the noise1 plot, where a testbench can print it. zout_ohm is the
* differential output for 1 A into OUTP, which is the transfer of every noise
* current that ends on an output node.
.control
set num_threads=1
noise v(outp,outn) vrf dec 1 1e9 1e9 1
let out_nv = 1e9 * onoise_spectrum
print out_nv

alter @vrf[acmag] = 0
alter @izout[acmag] = 1
ac lin 1 1e9 1e9
let zout_ohm = abs(v(outp) - v(outn))
print zout_ohm
.endc

.end
