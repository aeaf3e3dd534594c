erdoc step: +-200 uV steps arriving at tick 4 and tick 12, debounce count 1

.include common/rig.sp

.param rise1={start+2*period+4*tick} fall1={start+5*period+12*tick}
.param rise2={start+8*period+12*tick} fall2={start+11*period+4*tick}

vinp inp_source 0 pwl(0 {vcm-0.1m} {rise1} {vcm-0.1m} {rise1+1n} {vcm+0.1m}
+ {fall1} {vcm+0.1m} {fall1+1n} {vcm-0.1m} {rise2} {vcm-0.1m} {rise2+1n} {vcm+0.1m}
+ {fall2} {vcm+0.1m} {fall2+1n} {vcm-0.1m})
rinp inp_source inp 1k
vinn inn_source 0 pwl(0 {vcm+0.1m} {rise1} {vcm+0.1m} {rise1+1n} {vcm-0.1m}
+ {fall1} {vcm-0.1m} {fall1+1n} {vcm+0.1m} {rise2} {vcm+0.1m} {rise2+1n} {vcm-0.1m}
+ {fall2} {vcm-0.1m} {fall2+1n} {vcm+0.1m})
rinn inn_source inn 1k

.control
let tick = 312.5e-9
let period = 16*tick
let windows = 14
tran 10n 77u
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
meas tran arrival when v(inp_source)=0.3 rise=1
meas tran edge when v(trip)=0.5 rise=1 td=$&arrival
echo "rec step time $&arrival level 200e-6 edge $&edge"
meas tran arrival when v(inp_source)=0.3 fall=1
meas tran edge when v(trip)=0.5 fall=1 td=$&arrival
echo "rec step time $&arrival level -200e-6 edge $&edge"
meas tran arrival when v(inp_source)=0.3 rise=2
meas tran edge when v(trip)=0.5 rise=1 td=$&arrival
echo "rec step time $&arrival level 200e-6 edge $&edge"
meas tran arrival when v(inp_source)=0.3 fall=2
meas tran edge when v(trip)=0.5 fall=1 td=$&arrival
echo "rec step time $&arrival level -200e-6 edge $&edge"
.endc
.end
