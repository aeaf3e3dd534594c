erdoc latch block: decisions at +-0.1 mV on the integrating capacitors, plates at 0.25, 0.4 and 0.55 V

vdd vdd 0 {vdd}

* plates driven through 1 kohm onto the integrator, reset open
vcap_p cap_p_source 0 0.4
rcap_p cap_p_source capp 1k
vcap_n cap_n_source 0 0.4
rcap_n cap_n_source capn 1k
vrst rst 0 0
xintegrator capp capn rst vdd 0 integrator

* strobe through the buffer that drives it in the comparator, 1 us apart, 312.5 ns high
vstrobe strobe_source 0 pulse(0 {vdd} 1u 1n 1n 311.5n 1u)
rstrobe strobe_source strobe_pad 50
xstrobe_buffer stb strobe_pad vdd 0 sg13g2_buf_4
xlatch capp capn stb dout vdd 0 latch
xdout_load decision dout vdd 0 sg13g2_buf_1

.control
let plates = vector(3)
let plates[0] = 0.25
let plates[1] = 0.4
let plates[2] = 0.55
let decisions = 18
let errors = 0
let first = 0.5e-6
stop when time = $&first
* trtol 1, because the plate node otherwise stalls the time step after a decision (the series
* resistance of the kit's cap_cmim)
option trtol=1
tran 1n 19.5u
let k = 0
while k lt decisions
  * the input for strobe k+1 is set halfway between strobes
  let plate = plates[floor(k/6)]
  let sign = 1 - 2*(k - 2*floor(k/2))
  let high = plate + sign*50e-6
  let low = plate - sign*50e-6
  alter vcap_p dc = $&high
  alter vcap_n dc = $&low
  let moment = (k + 1)*1e-6 + 250e-9
  stop when time = $&moment
  resume
  let last = length(time) - 1
  let decided = v(dout)[last] gt 0.5*v(vdd)[last]
  let expected = sign gt 0
  if decided ne expected
    let errors = errors + 1
  end
  echo "rec decision $&k plate $&plate sign $&sign decided $&decided"
  let moment = (k + 1.5)*1e-6
  stop when time = $&moment
  resume
  let k = k + 1
end
print errors decisions
.endc
.end
