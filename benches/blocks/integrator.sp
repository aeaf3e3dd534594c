erdoc integrator block: reset of 0.3 V across the plates in 1.5 ticks, through the reset buffer

vdd vdd 0 {vdd}

* reset from 100 ns to 569 ns, as int_reset is high from tick 0.5 to tick 2
vreset reset_source 0 pulse(0 {vdd} 100n 1n 1n 468.75n 10u)
rreset reset_source reset_pad 50
xreset_buffer rst reset_pad vdd 0 sg13g2_buf_2
xintegrator capp capn rst vdd 0 integrator

* latch in reset as the load
vstrobe stb 0 0
xlatch capp capn stb dout vdd 0 latch
xdout_load decision dout vdd 0 sg13g2_buf_1

.ic v(capp)=0.55 v(capn)=0.25

.control
tran 1n 1u
meas tran before_p find v(capp) at=560n
meas tran before_n find v(capn) at=560n
meas tran after_p find v(capp) at=800n
meas tran after_n find v(capn) at=800n
let difference = abs(v(capp) - v(capn))
meas tran reset_time when difference=1e-6 fall=1
let reset_time_ns = (reset_time - 100e-9)*1e9
let residual_uv = abs(after_p - after_n)*1e6
let held_uv = abs(before_p - before_n)*1e6
let plate_v = (after_p + after_n)/2
print residual_uv held_uv plate_v reset_time_ns
.endc
.end
