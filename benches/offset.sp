erdoc offset: gain, pre-latch offset, ripple and trip point of one mismatch sample

.include common/rig.sp

.control
set labels = ( corner )
compose centres values 0
set searches = 1
* gear and the 10 ns print step as the cap, not the configuration's trapezoidal integration with a
* 40 ns cap: in the clean-clone CI runs of 374bf50 and d7cd6f1 the run at tt, sample 20 stopped on
* "timestep too small" with those, both times at the same point (doc/notes.rst, Run time)
option method=gear
let cap = 10e-9
.endc

.include common/search.sp
.end
