erdoc integrator: plate difference left after the reset, from plates 0.3 V apart, drawn block

.include ../spice/latch.sp

.param tick=312.5n
.param start=50n

vdd vdd 0 {vdd}

* strobe from tick 0 to tick 1 and reset from tick 0.5 to tick 2, each through 50 ohm into the
* buffer that drives it in the comparator, with 1 ns edges centred on the tick
vstrobe strobe_source 0 pulse(0 {vdd} {start-0.5n} 1n 1n {tick-1n} 10u)
rstrobe strobe_source strobe_pad 50
xstrobe_buffer stb strobe_pad vdd 0 sg13g2_buf_4
vreset reset_source 0 pulse(0 {vdd} {start+0.5*tick-0.5n} 1n 1n {1.5*tick-1n} 10u)
rreset reset_source reset_pad 50
xreset_buffer rst reset_pad vdd 0 sg13g2_buf_2

* the transconductor outputs that feed the plates are several Mohm, open on this time scale, so
* the plates start from the window's largest difference and are otherwise left to the block
xintegrator capp capn rst vdd 0 integrator
xlatch capp capn stb dout vdd 0 latch
xdout_load decision dout vdd 0 sg13g2_buf_1
.ic v(capp)=0.55 v(capn)=0.25

.control
tran 0.2n 1u
let difference = v(capp) - v(capn)

* reset edges at the block's RST pin
meas tran reset_rise when v(rst)=0.6 rise=1
meas tran reset_fall when v(rst)=0.6 fall=1

* held difference just before the reset, time to 1 mV, and what is left half a tick into the window
let held_at = reset_rise - 5n
let residual_at = reset_fall + 156.25n
meas tran held find difference at=$&held_at
meas tran reset_end when difference=1m fall=1
meas tran residual find difference at=$&residual_at
let held_mv = held*1e3
let reset_ns = (reset_end - reset_rise)*1e9
let residual_uv = abs(residual)*1e6
print held_mv reset_ns

* plates that never held their difference would leave nothing to reset, so then no residual
if held_mv lt 250
  echo "error: the plates held only $&held_mv mV before the reset"
else
  print residual_uv
end
.endc
.end
