erdoc step: +-200 uV steps arriving at ticks 4, 12, 9.25 and 9.75, debounce count 1

.include common/rig.sp

* a step just after mid-window (tick 9) leaves that window's integral on the old side, so it
* is decided a period later and gives the worst latency
.param rise1={start+2*period+4*tick} fall1={start+5*period+12*tick}
.param rise2={start+8*period+12*tick} fall2={start+11*period+4*tick}
.param rise3={start+14*period+9.25*tick} fall3={start+17*period+9.25*tick}
.param rise4={start+20*period+9.75*tick} fall4={start+23*period+9.75*tick}

vinp inp_source 0 pwl(0 {vcm-0.1m} {rise1} {vcm-0.1m} {rise1+1n} {vcm+0.1m}
+ {fall1} {vcm+0.1m} {fall1+1n} {vcm-0.1m} {rise2} {vcm-0.1m} {rise2+1n} {vcm+0.1m}
+ {fall2} {vcm+0.1m} {fall2+1n} {vcm-0.1m} {rise3} {vcm-0.1m} {rise3+1n} {vcm+0.1m}
+ {fall3} {vcm+0.1m} {fall3+1n} {vcm-0.1m} {rise4} {vcm-0.1m} {rise4+1n} {vcm+0.1m}
+ {fall4} {vcm+0.1m} {fall4+1n} {vcm-0.1m})
rinp inp_source inp 1k
vinn inn_source 0 pwl(0 {vcm+0.1m} {rise1} {vcm+0.1m} {rise1+1n} {vcm-0.1m}
+ {fall1} {vcm-0.1m} {fall1+1n} {vcm+0.1m} {rise2} {vcm+0.1m} {rise2+1n} {vcm-0.1m}
+ {fall2} {vcm-0.1m} {fall2+1n} {vcm+0.1m} {rise3} {vcm+0.1m} {rise3+1n} {vcm-0.1m}
+ {fall3} {vcm-0.1m} {fall3+1n} {vcm+0.1m} {rise4} {vcm+0.1m} {rise4+1n} {vcm-0.1m}
+ {fall4} {vcm-0.1m} {fall4+1n} {vcm+0.1m})
rinn inn_source inn 1k

.control
let tick = 312.5e-9
let period = 16*tick
let windows = 26
* gear integration and the 10 ns print step as the cap, not the configuration's trapezoidal
* integration with a 40 ns cap: with those, the step at tick 9.25 at ss_cold, whose window ends
* within a few uV of balance, was decided a period later (doc/notes.rst, Run time)
option method=gear
tran 10n 138u
meas tran start when v(strobe)=0.5 rise=1
echo "rec start measured $&start"

let k = 1
while k le windows
  let moment = start + k*period + 1.5*tick
  meas tran trip_level find v(trip) at=$&moment
  meas tran supply find v(vdd) at=$&moment
  let tripped = trip_level gt 0.5*supply
  echo "rec window $&k time $&moment trip $&tripped"
  let k = k + 1
end

* arrival is the source's own edge, so the latency holds whatever the grid
let k = 1
while k le 4
  meas tran arrival when v(inp_source)=0.3 rise=$&k
  meas tran edge when v(trip)=0.5 rise=1 td=$&arrival
  echo "rec step time $&arrival level 200e-6 edge $&edge"
  meas tran arrival when v(inp_source)=0.3 fall=$&k
  meas tran edge when v(trip)=0.5 fall=1 td=$&arrival
  echo "rec step time $&arrival level -200e-6 edge $&edge"
  let k = k + 1
end
.endc
.end
