erdoc model blocks: preamplifier, transconductor, integrator and latch parameters on the bench's mismatch draw

.include ../common/fixture.sp

* sequencer outputs from sources, with the same edges as its bridges
* reset opens at 1 us and 4.5 us for the two transconductor ramps, each with a demodulator swap
* 2 us in, and at 8 us for the latch ramp under a strobe every 200 ns
.param swing={vdd}
vchop chop 0 dc 0
vdemod demod 0 pwl(0 0 3u 0 3.001u {swing} 4.2u {swing} 4.201u 0 6.5u 0 6.501u {swing} 7.7u {swing} 7.701u 0)
vint_reset intrst 0 pwl(0 0 10n 0 11n {swing} 1u {swing} 1.001u 0 4u 0 4.001u {swing} 4.5u {swing} 4.501u 0
+ 7.5u 0 7.501u {swing} 8u {swing} 8.001u 0)
vstrobe strobe 0 pulse(0 {swing} 8.55u 1n 1n 99n 200n)

* input through 1 kohm a side, its level set from the control block
vinp inp_source 0 dc {vcm} ac 1
rinp inp_source inp 1k
vinn inn_source 0 dc {vcm}
rinn inn_source inn 1k

* threshold code bits, set from the control block
vcode7 code7 0 dc 0
vcode6 code6 0 dc 0
vcode5 code5 0 dc 0
vcode4 code4 0 dc 0
vcode3 code3 0 dc 0
vcode2 code2 0 dc 0
vcode1 code1 0 dc 0
vcode0 code0 0 dc 0

xdut inp inn ibias chop demod intrst strobe code7 code6 code5 code4 code3 code2 code1 code0 dec vdd 0 dvdd erdoc

.control
let common = 0.3
let probe = 1e-3
let ramp = 0.8e-3

* preamplifier in phase A, then B
foreach phase 0 1
  let level = $phase*1.2
  alter vchop dc = $&level
  foreach input 0 1 -1
    let high = common + $input*probe/2
    let low = common - $input*probe/2
    alter vinp dc = $&high
    alter vinn dc = $&low
    op
    let preamp = v(xdut.xcore.prep) - v(xdut.xcore.pren)
    echo "rec preamp phase $phase input $input out $&preamp"
    destroy
  end
end

* threshold at zero input: codes -128 (bit 7 alone) and +127 (bits 6 to 0) in phase A, then B
alter vinp dc = common
alter vinn dc = common
foreach phase 0 1
  let level = $phase*1.2
  alter vchop dc = $&level
  foreach code -128 127
    if $code lt 0
      alter vcode7 dc = 1.2
    else
      alter vcode6 dc = 1.2
      alter vcode5 dc = 1.2
      alter vcode4 dc = 1.2
      alter vcode3 dc = 1.2
      alter vcode2 dc = 1.2
      alter vcode1 dc = 1.2
      alter vcode0 dc = 1.2
    end
    op
    let preamp = v(xdut.xcore.prep) - v(xdut.xcore.pren)
    echo "rec threshold phase $phase code $code out $&preamp"
    destroy
    alter vcode7 dc = 0
    alter vcode6 dc = 0
    alter vcode5 dc = 0
    alter vcode4 dc = 0
    alter vcode3 dc = 0
    alter vcode2 dc = 0
    alter vcode1 dc = 0
    alter vcode0 dc = 0
  end
end
alter vchop dc = 0

* noise density at zero input, balanced only without mismatch
alter vinp dc = common
alter vinn dc = common
* ngspice's noise analysis does not run on KLU, which the configuration's options choose for the
* transients, so the noise point goes back to ngspice's own sparse solver
option sparse
noise v(xdut.capp,xdut.capn) vinp lin 1 200k 200k
let en = inoise_spectrum
echo "rec noise en $&en"
destroy

* transconductor ramps at +ramp and -ramp, then the latch ramp
save v(xdut.capp) v(xdut.capn) v(strobe) v(dec)
let high = common + ramp/2
let low = common - ramp/2
alter vinp dc = $&high
alter vinn dc = $&low
stop when time = 4.2u
stop when time = 7.9u
stop when time = 8.5u
tran 5n 16.6u
let high = common - ramp/2
let low = common + ramp/2
alter vinp dc = $&high
alter vinn dc = $&low
resume

* slope k*(input + vc) of each ramp before its swap, for the latch ramp's input
let ramps = v(xdut.capp) - v(xdut.capn)
meas tran up_start find ramps at=1.3u
meas tran up_end find ramps at=2.9u
meas tran down_start find ramps at=4.8u
meas tran down_end find ramps at=6.4u
let rise = (up_end - up_start)/1.6e-6
let fall = (down_end - down_start)/1.6e-6
let gain = (rise - fall)/(2*ramp)
let vc = ramp*(rise + fall)/(rise - fall)

* latch ramp: 0.5 us down to -2 mV, then up at 0.5 mV/us through the strobes
let input = -vc - 2e-3/(gain*0.5e-6)
let high = common + input/2
let low = common - input/2
alter vinp dc = $&high
alter vinn dc = $&low
resume
let input = -vc + 0.5e-3/(gain*1e-6)
let high = common + input/2
let low = common - input/2
alter vinp dc = $&high
alter vinn dc = $&low
resume
wrdata ramps.txt v(xdut.capp) v(xdut.capn) v(strobe) v(dec)
echo "rec ramp gain $&gain vc $&vc"

.endc
.end
