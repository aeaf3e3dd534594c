* drawn core held in phase A with its bias, loads and drivers, shared by the core benches

.include ../../spice/bias.sp
.include ../../spice/integrator.sp
.include ../../spice/latch.sp
.include ../../spice/phases.sp

vdd vdd 0 {vdd}
iref vdd ibias 2u
rref vdd ibias 100meg

* controls through the standard-cell drivers of the comparator: phase A, reset open, latch in reset
vchop chop 0 0
vdemod demod 0 0
vreset intrst 0 0
vstrobe strobe 0 0
xphases chop cha chb vdd 0 phases
xdemod_buffer dem demod vdd 0 sg13g2_buf_2
xreset_buffer rst intrst vdd 0 sg13g2_buf_2
xstrobe_buffer stb strobe vdd 0 sg13g2_buf_4

xbias ibias vbp vcn vcm vdd 0 bias
xcore inp inn capp capn cha chb dem vbp vcn vcm cmfb cmfb vdd 0 erdoc_core
xintegrator capp capn rst vdd 0 integrator
xlatch capp capn stb dout vdd 0 latch
xdout_load decision dout vdd 0 sg13g2_buf_1
