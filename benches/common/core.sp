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
* threshold DAC at code 0 stood in by its two output resistors, returned to a 0.3 V source
vdac dac_common 0 0.3
xrdacp dac_common dacp 0 rppd w=1u l=9.6u b=0
xrdacn dac_common dacn 0 rppd w=1u l=9.6u b=0

xcore inp inn dacp dacn capp capn cha chb dem vbp vcn vcm cmfb cmfb vdd 0 erdoc_core
xintegrator capp capn rst vdd 0 integrator
xlatch capp capn stb dout vdd 0 latch
xdout_load decision dout vdd 0 sg13g2_buf_1
