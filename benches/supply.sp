erdoc supply: trip point at 1.14 V and at 1.26 V on one mismatch sample

.include common/rig.sp

.control
set supplies = ( 1.14 1.26 )
set alter_supply = 1
.endc

.include common/search.sp
.end
