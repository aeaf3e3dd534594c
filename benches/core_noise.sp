erdoc core noise: drawn core alone in phase A, loaded by the integrator and latch, read at the capacitors

.include common/core.sp

* noiseless source impedance, so the figure is the core's own
vinp inp_source 0 dc 0.3 ac 1
rinp inp_source inp 1k noisy=0
vinn inn_source 0 dc 0.3
rinn inn_source inn 1k noisy=0

.control
noise v(capp,capn) vinp lin 1 200k 200k
let en_nv = inoise_spectrum*1e9
let gain_at_200k = onoise_spectrum/inoise_spectrum
print en_nv gain_at_200k
.endc
.end
