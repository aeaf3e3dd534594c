erdoc threshold: trip points at codes -128 and +127 on one mismatch sample, in one transient

.include common/rig.sp

* the code moves to +127 after the last window of the first search has loaded -128, so the settling
* window between the searches already runs at the new code
.param code_first=-128 code_second=127 code_switch={start+(search_windows-2)*period+1.4*tick}

* reference current from a fixed voltage over a kit rppd resistor at the corner, 2 uA at tt. The
* threshold's gain follows IBIAS times the rppd sheet, and a readout chip makes IBIAS this way, so
* both cancel. The resistor is large to keep its own mismatch out of the figure.
.param iref=0
vreference reference_top 0 dc 0.19923
xrreference reference_top reference_sense 0 rppd w=5u l=1920u b=0
vreference_sense reference_sense 0 dc 0
freference vdd ibias vreference_sense 1

.control
set labels = ( -128 127 )
compose centres values -1.28e-3 1.27e-3
let cap = 40e-9
set searches = 2
.endc

.include common/search.sp
.end
