erdoc wave: integrator voltage over one period at +200 uV and then at -200 uV

.include ../common/rig.sp

* +200 uV through the second window, -200 uV from the reset of the third
.param swap={start+2*period+1.25*tick}
vinp inp_source 0 pwl(0 {vcm+0.1m} {swap} {vcm+0.1m} {swap+1n} {vcm-0.1m})
rinp inp_source inp 1k
vinn inn_source 0 pwl(0 {vcm-0.1m} {swap} {vcm-0.1m} {swap+1n} {vcm+0.1m})
rinn inn_source inn 1k

.control
let tick = 312.5e-9
let period = 16*tick
let step = 10e-9
tran 10n 21.7u 0 40n
meas tran start when v(strobe)=0.5 rise=1
let input = v(inp) - v(inn)
let integrated = v(xdut.capp) - v(xdut.capn)

* second window, +200 uV
let opened = start + period
let moment = opened + 8*tick
meas tran input_plus find input at=$&moment
let moment = opened + 5.5*tick - 3e-9
meas tran swap_b_plus find integrated at=$&moment
let moment = opened + 12.5*tick - 3e-9
meas tran swap_a_plus find integrated at=$&moment
let moment = opened + period - 3e-9
meas tran closed_plus find integrated at=$&moment

* third window, -200 uV
let opened = start + 2*period
let moment = opened + 8*tick
meas tran input_minus find input at=$&moment
let moment = opened + 5.5*tick - 3e-9
meas tran swap_b_minus find integrated at=$&moment
let moment = opened + 12.5*tick - 3e-9
meas tran swap_a_minus find integrated at=$&moment
let moment = opened + period - 3e-9
meas tran closed_minus find integrated at=$&moment

let input_plus_uv = input_plus*1e6
let swap_b_plus_mv = swap_b_plus*1e3
let swap_a_plus_mv = swap_a_plus*1e3
let closed_plus_mv = closed_plus*1e3
let input_minus_uv = input_minus*1e6
let swap_b_minus_mv = swap_b_minus*1e3
let swap_a_minus_mv = swap_a_minus*1e3
let closed_minus_mv = closed_minus*1e3
print input_plus_uv swap_b_plus_mv swap_a_plus_mv closed_plus_mv
print input_minus_uv swap_b_minus_mv swap_a_minus_mv closed_minus_mv

* both windows on one 10 ns grid, time from the strobe
let opened = start + period
let count = floor(period/step + 0.5)
let first = ceil(opened/step)
let second = first + count
set opened = "$&opened"
set first = "$&first"
set second = "$&second"
set count = "$&count"
linearize v(xdut.capp) v(xdut.capn)
let last = $first + $count
let since = time[$first,$&last] - $opened
let plus = (v(xdut.capp)[$first,$&last] - v(xdut.capn)[$first,$&last])*1e3
let last = $second + $count
let minus = (v(xdut.capp)[$second,$&last] - v(xdut.capn)[$second,$&last])*1e3
setscale since
set wr_singlescale
set wr_vecnames
wrdata wave.txt plus minus
.endc
.end
