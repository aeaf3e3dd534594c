erdoc source: trip point and gain with the source resistance rsource on each input

.include ../common/rig.sp

.control
set labels = ( corner )
compose centres values 0
let cap = 40e-9
set searches = 1
.endc

.include ../common/search.sp
.end
