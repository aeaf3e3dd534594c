erdoc latch offset: trip point of the extracted latch by successive approximation at plate voltages of 0.25, 0.4 and 0.55 V

vdd vdd 0 {vdd}

* plates of the integrator's 6 pF, charged through 10 kohm from the search's sources
vinp inp_source 0 dc 0.4
rinp inp_source capp 10k
xplate_p capp 0 cap_cmim w=63.17u l=63.17u
vinn inn_source 0 dc 0.4
rinn inn_source capn 10k
xplate_n capn 0 cap_cmim w=63.17u l=63.17u

* strobe through the buffer that drives it in the comparator, 1 us apart and one tick high
vstrobe strobe_source 0 pulse(0 {vdd} 1u 1n 1n 311.5n 1u)
rstrobe strobe_source strobe_pad 50
xstrobe_buffer stb strobe_pad vdd 0 sg13g2_buf_4

xlatch capp capn stb dout vdd 0 latch
xdout_load decision dout vdd 0 sg13g2_buf_1

.control
save v(vdd) v(dout) v(xlatch.out_p) v(xlatch.out_n)
let levels = vector(3)
let levels[0] = 0.25
let levels[1] = 0.4
let levels[2] = 0.55
let steps = 13
let first_step = 4e-3
let trips = vector(3)
let unresolved = 0
let invalid = 0
let saturated = 0

* the input for strobe n (at n us) is set at n - 0.5 us and read at n + 0.29 us
let moment = 0.5e-6
stop when time = $&moment
tran 1n 40u
let strobe = 1
let level = 0
while level lt 3
  let common = levels[level]
  let difference = 0
  let step = first_step
  let k = 0
  while k lt steps
    let high = common + difference/2
    let low = common - difference/2
    alter vinp dc = $&high
    alter vinn dc = $&low
    let moment = strobe*1e-6 + 0.29e-6
    stop when time = $&moment
    resume
    let last = length(time) - 1
    if abs(time[last] - moment) gt 1e-9
      let invalid = invalid + 1
    end
    let supply = v(vdd)[last]
    let out = v(dout)[last]
    let split = abs(v(xlatch.out_p)[last] - v(xlatch.out_n)[last])
    if split lt 0.9*supply
      let unresolved = unresolved + 1
    end
    if (out gt 0.1*supply) and (out lt 0.9*supply)
      let invalid = invalid + 1
    end
    * a high decision puts the trip point below the present difference
    if out gt 0.5*supply
      let difference = difference - step
    else
      let difference = difference + step
    end
    let step = step/2
    let moment = strobe*1e-6 + 0.5e-6
    stop when time = $&moment
    resume
    let strobe = strobe + 1
    let k = k + 1
  end
  let trips[level] = difference
  if abs(difference) gt 1.9*first_step
    let saturated = saturated + 1
  end
  let level = level + 1
end

let offset_250_uv = trips[0]*1e6
let offset_400_uv = trips[1]*1e6
let offset_550_uv = trips[2]*1e6
print offset_250_uv offset_400_uv offset_550_uv unresolved
* the figure is printed only when every decision was read in time at a logic level and no search
* ran into its bracket
if (invalid eq 0) and (saturated eq 0)
  let offset_abs_uv = vecmax(abs(trips))*1e6
  print offset_abs_uv
else
  echo "error: $&invalid decisions missed or between the rails, $&saturated searches at the edge of +-8 mV"
end
.endc
.end
