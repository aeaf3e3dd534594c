erdoc window: thresholds +200 uV and -200 uV, +-200 uV steps across each, debounce count 1

.include common/rig.sp

.param window_mode=1 code_first=20 code_second=20 low_code=-20

* window k closes at start+k*period, and the windows of even k use the high threshold. each
* output gets a step at tick 9.75 of a period of its own threshold, just after mid-window, which
* leaves that window on the old side, so the next window of the same threshold decides it two
* periods later. the other steps arrive at ticks 4 and 12
.param arrive1={start+3*period+9.75*tick} arrive2={start+8*period+4*tick}
.param arrive3={start+12*period+9.75*tick} arrive4={start+17*period+12*tick}
.param arrive5={start+22*period+4*tick} arrive6={start+25*period+9.75*tick}
.param arrive7={start+29*period+12*tick} arrive8={start+34*period+9.75*tick}

* inside, above, inside, below, inside, above, inside, below, inside
vinp inp_source 0 pwl(0 {vcm} {arrive1} {vcm} {arrive1+1n} {vcm+0.2m}
+ {arrive2} {vcm+0.2m} {arrive2+1n} {vcm} {arrive3} {vcm} {arrive3+1n} {vcm-0.2m}
+ {arrive4} {vcm-0.2m} {arrive4+1n} {vcm} {arrive5} {vcm} {arrive5+1n} {vcm+0.2m}
+ {arrive6} {vcm+0.2m} {arrive6+1n} {vcm} {arrive7} {vcm} {arrive7+1n} {vcm-0.2m}
+ {arrive8} {vcm-0.2m} {arrive8+1n} {vcm})
rinp inp_source inp 1k
vinn inn_source 0 pwl(0 {vcm} {arrive1} {vcm} {arrive1+1n} {vcm-0.2m}
+ {arrive2} {vcm-0.2m} {arrive2+1n} {vcm} {arrive3} {vcm} {arrive3+1n} {vcm+0.2m}
+ {arrive4} {vcm+0.2m} {arrive4+1n} {vcm} {arrive5} {vcm} {arrive5+1n} {vcm-0.2m}
+ {arrive6} {vcm-0.2m} {arrive6+1n} {vcm} {arrive7} {vcm} {arrive7+1n} {vcm+0.2m}
+ {arrive8} {vcm+0.2m} {arrive8+1n} {vcm})
rinn inn_source inn 1k

.control
let tick = 312.5e-9
let period = 16*tick
let windows = 38
* gear integration and the 10 ns print step as the cap, as in the step bench: its steps at tick
* 9.75, like the step bench's at 9.25, arrive just after mid-window; this bench was not run with
* the configuration's trapezoidal integration (doc/notes.rst, Run time)
option method=gear
tran 10n 197u
meas tran start when v(strobe)=0.5 rise=1
echo "rec start measured $&start"
echo "rec thresholds high 200e-6 low -200e-6"
let applied = v(inp_source) - v(inn_source)

let k = 1
while k le windows
  let moment = start + k*period + 1.5*tick
  meas tran input find applied at=$&moment
  meas tran trip_level find v(trip) at=$&moment
  meas tran low_level find v(trip_low) at=$&moment
  meas tran supply find v(vdd) at=$&moment
  let tripped = trip_level gt 0.5*supply
  let tripped_low = low_level gt 0.5*supply
  echo "rec window $&k time $&moment input $&input trip $&tripped trip_low $&tripped_low"
  let k = k + 1
end

* arrival is the source's own edge, halfway across the threshold's step, so the latency holds
* whatever the grid. steps across +200 uV move TRIP, steps across -200 uV move TRIP_LOW
let k = 1
while k le 2
  meas tran arrival when applied=200u rise=$&k
  meas tran edge when v(trip)=0.5 rise=1 td=$&arrival
  echo "rec step time $&arrival output trip expect 1 edge $&edge"
  meas tran arrival when applied=200u fall=$&k
  meas tran edge when v(trip)=0.5 fall=1 td=$&arrival
  echo "rec step time $&arrival output trip expect 0 edge $&edge"
  meas tran arrival when applied=-200u fall=$&k
  meas tran edge when v(trip_low)=0.5 rise=1 td=$&arrival
  echo "rec step time $&arrival output trip_low expect 1 edge $&edge"
  meas tran arrival when applied=-200u rise=$&k
  meas tran edge when v(trip_low)=0.5 fall=1 td=$&arrival
  echo "rec step time $&arrival output trip_low expect 0 edge $&edge"
  let k = k + 1
end
.endc
.end
