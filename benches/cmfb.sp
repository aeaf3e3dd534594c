erdoc cmfb: common-mode loop of the integrator, opened between the core's CMO and SG ports

.include ../spice/erdoc_core.sp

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

* threshold code 0
vcode code 0 0

xbias ibias vbp vcn vcm vdd 0 bias
xdac ibias code code code code code code code code dacp dacn vdd 0 dac
xcore inp inn dacp dacn capp capn cha chb dem vbp vcn vcm cmo sg vdd 0 erdoc_core
xintegrator capp capn rst vdd 0 integrator
xlatch capp capn stb dout vdd 0 latch
xdout_load decision dout vdd 0 sg13g2_buf_1

* the joining wire outside the core, as in erdoc.sp
xwire_cmfb sg 0 cparasitic c=5f

* injection in series between the core's ports: sg = cmo + probe
vprobe sg cmo dc 0 ac 1

.control
ac dec 20 10 1g
wrdata cmfb_ac.txt v(cmo) v(sg)
op
print v(capp) v(capn) v(cmo) v(vcm)
.endc
.end
