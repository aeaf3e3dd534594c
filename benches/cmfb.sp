erdoc cmfb: common-mode loop of the integrator, broken at the sink gates

vdd vdd 0 {vdd}
iref vdd ibias 2u
rref vdd ibias 100meg

* phase A, reset open, latch in reset
vcha cha 0 {vdd}
vchb chb 0 0
vdem dem 0 0
vrst rst 0 0
vstb stb 0 0
vinp inp_source 0 dc 0.3
rinp inp_source inp 1k
vinn inn_source 0 dc 0.3
rinn inn_source inn 1k

xbias ibias vbp vcn vcm vdd 0 bias
xchopper inp inn chopp chopn cha chb vdd 0 chopper_in
xpreamp chopp chopn prep pren vbp vdd 0 preamp
xgm prep pren gmp gmn capp capn cmo sg vbp vcn vcm vdd 0 gm
xdemod gmp gmn capp capn dem vdd 0 demod
xintegrator capp capn rst vdd 0 integrator
xlatch capp capn stb dout vdd 0 latch
xdout_load decision dout vdd 0 sg13g2_buf_1

* injection in series at the sink gates: sg = cmo + probe
vprobe sg cmo dc 0 ac 1

.control
ac dec 20 10 1g
wrdata cmfb_ac.txt v(cmo) v(sg)
op
print v(capp) v(capn) v(cmo) v(vcm)
.endc
.end
