erdoc decide: +-1 mV and +-200 uV, three windows each, debounce count 1

.include common/rig.sp

.param first={start+1.25*tick}
.param step1={first+3*period} step2={first+6*period} step3={first+9*period}

vinp inp_source 0 pwl(0 {vcm} {first} {vcm} {first+1n} {vcm+0.5m}
+ {step1} {vcm+0.5m} {step1+1n} {vcm-0.5m} {step2} {vcm-0.5m} {step2+1n} {vcm+0.1m}
+ {step3} {vcm+0.1m} {step3+1n} {vcm-0.1m})
rinp inp_source inp 1k
vinn inn_source 0 pwl(0 {vcm} {first} {vcm} {first+1n} {vcm-0.5m}
+ {step1} {vcm-0.5m} {step1+1n} {vcm+0.5m} {step2} {vcm+0.5m} {step2+1n} {vcm-0.1m}
+ {step3} {vcm-0.1m} {step3+1n} {vcm+0.1m})
rinn inn_source inn 1k

.control
let tick = 312.5e-9
let period = 16*tick
let windows = 12
* gear integration and the 10 ns print step as the cap, not the configuration's trapezoidal
* integration with a 40 ns cap, which moved the chopper gaps by up to 0.05 ns (doc/notes.rst, Run time)
option method=gear
tran 10n 67u
meas tran start when v(strobe)=0.5 rise=1
echo "rec start measured $&start"

* chopper break-before-make gaps at 0.55 V, second period
meas tran gap_into_b trig v(xdut.cha) val=0.55 fall=2 targ v(xdut.chb) val=0.55 rise=2
meas tran gap_into_a trig v(xdut.chb) val=0.55 fall=2 targ v(xdut.cha) val=0.55 rise=2
let gap_into_b_ns = gap_into_b*1e9
let gap_into_a_ns = gap_into_a*1e9
print gap_into_b_ns gap_into_a_ns
let k = 1
while k le windows
  let moment = start + k*period + 1.5*tick
  let middle = start + (k - 0.5)*period
  meas tran input_p find v(inp) at=$&middle
  meas tran input_n find v(inn) at=$&middle
  let input = input_p - input_n
  meas tran decision_level find v(decision) at=$&moment
  meas tran trip_level find v(trip) at=$&moment
  meas tran supply find v(vdd) at=$&moment
  let decided = decision_level gt 0.5*supply
  let tripped = trip_level gt 0.5*supply
  echo "rec window $&k time $&moment input $&input decision $&decided trip $&tripped"
  let k = k + 1
end
.endc
.end
