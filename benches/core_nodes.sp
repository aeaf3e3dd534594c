erdoc core nodes: capacitance of the transconductor output nodes in the drawn core, phase A

.include common/core.sp

vinp inp_source 0 dc 0.3
rinp inp_source inp 1k
vinn inn_source 0 dc 0.3
rinn inn_source inn 1k

* test currents into the gm outputs, inner nets of the core
iprobe_p 0 xcore.gmp dc 0 ac 1
iprobe_n 0 xcore.gmn dc 0 ac 0

* at 1 GHz the 3 pF plates are a short and the demodulator switch a few kohm, so the
* node's own capacitance is the imaginary part of its admittance
.control
let cp_gmp_ff = 0
let cp_gmn_ff = 0
ac lin 1 1g 1g
let cp_gmp_ff = imag(1/v(xcore.gmp))/(2*pi*1e9)*1e15
alter @iprobe_p[acmag] = 0
alter @iprobe_n[acmag] = 1
ac lin 1 1g 1g
let cp_gmn_ff = imag(1/v(xcore.gmn))/(2*pi*1e9)*1e15
let cp_ff = cp_gmp_ff
if cp_gmn_ff gt cp_gmp_ff
  let cp_ff = cp_gmn_ff
end
let cp_mismatch_ff = cp_gmp_ff - cp_gmn_ff
print cp_gmp_ff cp_gmn_ff cp_ff cp_mismatch_ff
.endc
.end
