erdoc noise density: static signal path in phase A with the reset open, 1 kHz to 10 MHz

.include ../../spice/erdoc.sp

vdd vdd 0 {vdd}
vdvdd dvdd 0 {vdd}
iref vdd ibias 2u
rref vdd ibias 100meg

* controls held in phase A, reset open, latch in reset
vchop chop 0 0
vdemod demod 0 0
vreset intrst 0 0
vstrobe strobe 0 0

* threshold code 0
vcode code 0 0

* noiseless source impedance, so the figure is the comparator's own
vinp inp_source 0 dc 0.3 ac 1
rinp inp_source inp 1k noisy=0
vinn inn_source 0 dc 0.3
rinn inn_source inn 1k noisy=0
xwire_inp inp 0 cparasitic c=50f
xwire_inn inn 0 cparasitic c=50f

xdut inp inn ibias chop demod intrst strobe code code code code code code code code dec vdd 0 dvdd erdoc
xdec_load decision dec dvdd 0 sg13g2_buf_1

.control
* ngspice's noise analysis does not run on KLU, which the configuration's options choose for the
* transients, so this bench goes back to ngspice's own sparse solver
option sparse
noise v(xdut.capp,xdut.capn) vinp dec 10 1k 10meg
setplot noise1
let density = inoise_spectrum*1e9
let en_1k_nv = density[0]
set wr_singlescale
set wr_vecnames
wrdata noise.txt density
print en_1k_nv

* the chopping frequency on its own, as in the noise bench
noise v(xdut.capp,xdut.capn) vinp lin 1 200k 200k
let en_nv = inoise_spectrum*1e9
print en_nv
.endc
.end
