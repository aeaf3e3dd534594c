erdoc offset: gain, pre-latch offset, ripple and trip point of one mismatch sample

.include common/rig.sp

.control
set labels = ( corner )
compose centres values 0
set searches = 1
let cap = 40e-9
.endc

.include common/search.sp
.end
