* mux bench of bb_mux
* ------------------------------------------------------------------------------
* mux.sp  on-resistance of the eight transmission gates over the passed voltage
* ------------------------------------------------------------------------------
* The passed voltage s is swept with 10 mV across each gate, 5 mV above s at
* the input and 5 mV below it at the output. The current is read in the input's
* source, so leakage of the idle gate into the output is not counted. Idle
* inputs are held at the control common mode.

* ------------------------------------------------------------------------------
* Supply, modes and sweep
* ------------------------------------------------------------------------------
vdd    vdd     0       {vdd}
vfun   fun     0       0
vtst   tst     0       {vdd}
vidle  idle    0       {vm_vcm}
vs     s       0       0.8

* ------------------------------------------------------------------------------
* Functional mode, TEST low
* ------------------------------------------------------------------------------
vfcip  fcip    s       0.005
vfcin  fcin    s       0.005
vfcqp  fcqp    s       0.005
vfcqn  fcqn    s       0.005
vofcip ofcip   s       -0.005
vofcin ofcin   s       -0.005
vofcqp ofcqp   s       -0.005
vofcqn ofcqn   s       -0.005
xfun   fcip fcin fcqp fcqn idle idle idle idle fun ofcip ofcin ofcqp ofcqn vdd 0  bb_mux

* ------------------------------------------------------------------------------
* Test mode, TEST high
* ------------------------------------------------------------------------------
vtcip  tcip    s       0.005
vtcin  tcin    s       0.005
vtcqp  tcqp    s       0.005
vtcqn  tcqn    s       0.005
votcip otcip   s       -0.005
votcin otcin   s       -0.005
votcqp otcqp   s       -0.005
votcqn otcqn   s       -0.005
xtst   idle idle idle idle tcip tcin tcqp tcqn tst otcip otcin otcqp otcqn vdd 0  bb_mux

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* Each gate's worst is printed, and ron_ohm is the worst of the eight. The
* resistance of the functional CIP gate at 0.8 V is kept for the hand
* calculation from the tables.
.control
set num_threads=1
dc vs 0.2 1.4 0.01
let ron_ohm = 0
foreach gate fcip fcin fcqp fcqn tcip tcin tcqp tcqn
  let ron = 0.01 / abs(i(v$gate))
  let worst = vecmax(ron)
  echo "ron_$gate = $&worst"
  if worst > ron_ohm
    let ron_ohm = worst
  end
end
let ron_0v8_ohm = 0.01 / abs(i(vfcip)[60])
print ron_ohm ron_0v8_ohm
.endc

.end
