erdoc code: trip point at one threshold code, reference current from a voltage over rppd

.include ../common/rig.sp

.param code=0
.param code_first={code} code_second={code}
.csparam centre={code*10e-6}

* reference current as in benches/threshold.sp
.param iref=0
vreference reference_top 0 dc 0.19923
xrreference reference_top reference_sense 0 rppd w=5u l=1920u b=0
vreference_sense reference_sense 0 dc 0
freference vdd ibias vreference_sense 1

.control
set labels = ( code )
let centres = centre
let cap = 40e-9
set searches = 1
.endc

.include ../common/search.sp
.end
