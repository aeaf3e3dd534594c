* signal chain of separate blocks held in phase A, the shared fixture of the block benches

.include ../../spice/chopper_in.sp
.include ../../spice/chopper_aux.sp
.include ../../spice/preamp.sp
.include ../../spice/gm.sp
.include ../../spice/demod.sp

vdd vdd 0 {vdd}
iref vdd ibias 2u
rref vdd ibias 100meg

* phase A, reset open, latch in reset, each control through 1 kohm like a buffer
vcha_source cha_source 0 {vdd}
rcha cha_source cha 1k
vchb_source chb_source 0 0
rchb chb_source chb 1k
vdem_source dem_source 0 0
rdem dem_source dem 1k
vrst_source rst_source 0 0
rrst rst_source rst 1k
vstb_source stb_source 0 0
rstb stb_source stb 1k

* input: vinp carries the differential step, both sides sit at 0.3 V
vcommon common 0 0.3
vinp inp_source common 0
rinp inp_source inp 1k
rinn common inn 1k

xbias ibias vbp vcn vcm vdd 0 bias
xchopper inp inn chopp chopn cha chb vdd 0 chopper_in

* threshold DAC at code 0 stood in by its two output resistors, returned to a 0.3 V source
vdac dac_common 0 0.3
vdac_step dac_step dac_common 0
xrdacp dac_step dacp 0 rppd w=1u l=9.6u b=0
xrdacn dac_common dacn 0 rppd w=1u l=9.6u b=0
xchopper_aux dacp dacn auxp auxn cha chb vdd 0 chopper_aux

xpreamp chopp chopn auxp auxn prep pren vbp vdd 0 preamp
xgm prep pren gmp gmn capp capn cmfb cmfb vbp vcn vcm vdd 0 gm
xdemod gmp gmn capp capn dem vdd 0 demod
xintegrator capp capn rst vdd 0 integrator
xlatch capp capn stb dout vdd 0 latch
xdout_load decision dout vdd 0 sg13g2_buf_1

* the bench holds the capacitor difference, as the reset would, and leaves the common mode to
* the cmfb; the current in vhold is the differential output current of the transconductor
vhold capp capn 0
