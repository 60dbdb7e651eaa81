* bbbw bench of vm_top
* ------------------------------------------------------------------------------
* bbbw.sp  baseband control bandwidth from the sidebands of a 1 GHz carrier
* ------------------------------------------------------------------------------
.include benches/vm_top_conditions.sp

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* VCI sits at FS/2 and VCQ at zero, so the output carries the I cell alone.
* The gain is nearly flat in VCI there, so the sidebands are small and the
* carrier's own slow settling would leave a 1010 MHz line of its own. The
* carrier is therefore 5 mV and the window opens after 150 ns, and the tones
* (FS/200 each) are small enough that halving them moves the 10 MHz sideband,
* taken against its tone, by under 0.1 dB at every corner.
* bbbw_ac.dat holds the RF gain at 1 GHz for VCI at 0.49 and 0.51 of full scale,
* for the slope that the 10 MHz sideband is checked against, and at 1 to
* 1.4 GHz for VCI at FS/2, on the sidebands' 10 MHz grid. bbbw_tran.dat holds
* the last 100 ns of the 250 ns transient, on a 10 ps grid.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
alterparam kq = 0
alterparam dc_block = 1n
foreach setting 0.49 0.51 0.5
  alterparam ki = $setting
  reset
  op
  let vci_dc = v(cip_emf) - v(cin_emf)
  set vci_now = "$&vci_dc"
  if $setting = 0.5
    ac lin 41 1e9 1.4e9
  else
    ac lin 1 1e9 1e9
  end
  let ki = $setting + 0 * real(frequency)
  let vci = $vci_now + 0 * real(frequency)
  let vout = v(outp) - v(outn)
  wrdata bbbw_ac.dat ki vci vout
end

alterparam carrier_v = 0.005
alterparam tone_fs = 0.005
reset
tran 10p 250n 150n 10p
linearize v(outp) v(outn) v(cip_emf) v(cin_emf) v(rf_emf)
let vout = v(outp) - v(outn)
let vctl = v(cip_emf) - v(cin_emf)
let vrf = v(rf_emf)
unset appendwrite
wrdata bbbw_tran.dat vout vctl vrf
.endc

.end
