erdoc gm block: transconductance and output resistance over the plate range

.include chain.sp

* the bench holds the plate difference and the cmfb sets the common mode, as in operation.
* +-0.1 V is the ripple of a 3-sigma chopped offset at ss_cold, +-0.3 V the plate swing.
.control
let levels = vector(5)
let levels[0] = -0.3
let levels[1] = -0.1
let levels[2] = 0
let levels[3] = 0.1
let levels[4] = 0.3
let gm2_min_us = 1e9
let gm2_centre_us = 0
let level = 0
let k = 0
while k lt 5
  let level = levels[k]
  alter vhold dc = $&level
  dc vinp -0.5m 0.5m 0.5m
  * each device carries half the differential input, so gm2 is twice the current over the input
  let current = i(vhold)
  let amplified = v(prep) - v(pren)
  let gm2_us = 2*(current[2] - current[0])/(amplified[2] - amplified[0])*1e6
  let plate_p = v(capp)[1]
  let plate_n = v(capn)[1]
  echo "rec level $&level gm2_us $&gm2_us plate_p $&plate_p plate_n $&plate_n"
  if gm2_us lt gm2_min_us
    let gm2_min_us = gm2_us
  end
  if k eq 2
    let gm2_centre_us = gm2_us
  end
  let k = k + 1
end

* a node's output resistance is half the differential one, slopes over 20 mV steps
alter vhold dc = 0
dc vhold -0.32 0.32 0.02
let current = i(vhold)
let points = length(current)
let rout_ripple_mohm = 1e9
let rout_swing_mohm = 1e9
let j = 1
while j lt points - 1
  let difference = -0.32 + 0.02*j
  let rout_mohm = 0.5*0.04/abs(current[j+1] - current[j-1])/1e6
  echo "rec difference $&difference rout_mohm $&rout_mohm"
  if rout_mohm lt rout_swing_mohm
    let rout_swing_mohm = rout_mohm
  end
  if abs(difference) lt 0.101
    if rout_mohm lt rout_ripple_mohm
      let rout_ripple_mohm = rout_mohm
    end
  end
  let j = j + 1
end
print gm2_centre_us gm2_min_us rout_ripple_mohm rout_swing_mohm
.endc
.end
