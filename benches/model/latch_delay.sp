erdoc model latch delay: plate ramps swept past the strobe find the instant the latch samples its inputs

.param vcm=0.4 swing=5m ramp=100n step=0.25n first=400n lead=10.5n

vdd vdd 0 {vdd}

* plates ramped in opposite directions through 1 kohm, rising and falling once every 500 ns and
* two vernier steps, so each strobe meets its ramp's crossing 0.5 ns later than the strobe before
vplate_p plate_p_source 0 pulse({vcm-swing} {vcm+swing} {first} {ramp} {ramp} {250n-ramp} {500n+2*step})
rplate_p plate_p_source capp 1k
vplate_n plate_n_source 0 pulse({vcm+swing} {vcm-swing} {first} {ramp} {ramp} {250n-ramp} {500n+2*step})
rplate_n plate_n_source capn 1k
vreset rst 0 0
xintegrator capp capn rst vdd 0 integrator

* strobe every 250 ns through the buffer that drives it in the comparator, with the sequencer's 1 ns edges
vstrobe strobe_source 0 pulse(0 {vdd} {first+ramp/2+lead} 1n 1n 100n 250n)
rstrobe strobe_source strobe 50
xstrobe_buffer stb strobe vdd 0 sg13g2_buf_4
xlatch capp capn stb dout vdd 0 latch
xdout_load decision dout vdd 0 sg13g2_buf_1

.control
save v(capp) v(capn) v(strobe) v(dout)
* trtol 1, because the plate node otherwise stalls the time step just after a decision (the
* series resistance of the kit's cap_cmim)
option trtol=1
tran 0.1n 25.9u 0 0.5n
wrdata latch_delay.txt v(capp) v(capn) v(strobe) v(dout)
.endc
.end
