erdoc supply: trip point at 1.14 V and then at 1.26 V on one mismatch sample, in one transient

.include common/rig.sp

* the supplies ramp in 1 us after the last decision of the first search (its last window, of the
* fixture's search_windows), inside the settling window between the searches, so the second search
* sees 1.26 V from its first window on
.param supply_start=1.14 supply_end=1.26 supply_switch={start+(search_windows-1)*period+1.4*tick}

.control
set labels = ( 1.14 1.26 )
compose centres values 0 0
let cap = 40e-9
set searches = 2
.endc

.include common/search.sp
.end
