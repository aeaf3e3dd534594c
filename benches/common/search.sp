* trip-point search shared by the offset and supply benches
* each search bisects the input in a bracket of 2*span around zero, where the chopper puts the
* trip point, from the first window after the settling time on. the bracket only has to hold the
* offset, under 9 uV over the 60 offset samples of the extracted core, so 16 uV on each side
* and five steps give 1 uV resolution. a trip point outside the bracket makes every step decide
* the same way, and the measurement then fails. the first window runs at zero input and gives the
* integrator voltage at zero, and every window gives a point of the gain line.
* searches follow each other in one transient, with one settling window between them.

* source resistance of each input, moved only by the datasheet's source sweep
.param rsource=1k
vinp inp_source 0 dc {vcm}
rinp inp_source inp {rsource}
vinn inn_source 0 dc {vcm}
rinn inn_source inn {rsource}

.control
let tick = 312.5e-9
let period = 16*tick
let common = 0.3
let span = 16e-6
let steps = 5
let windows = steps
let first = 6.4e-6
let finish = first + ($searches*(windows + 1) - 1)*period + tick

stop when time = $&first
tran 10n $&finish
meas tran start when v(strobe)=0.5 rise=1
let base = 0

foreach label $supplies
  echo "rec supply $label start $&start"
  let low = -span
  let high = span
  let input = 0
  alter vinp dc = common
  alter vinn dc = common

  let k = 1
  while k le windows
    let opened = start + (base + k - 1)*period

    * phase swaps
    let moment = opened + 5.5*tick - 3e-9
    stop when time = $&moment
    resume
    let last = length(time) - 1
    let swap_b = v(xdut.capp)[last] - v(xdut.capn)[last]
    let moment = opened + 12.5*tick - 3e-9
    stop when time = $&moment
    resume
    let last = length(time) - 1
    let swap_a = v(xdut.capp)[last] - v(xdut.capn)[last]

    * window end, just before the strobe
    let moment = opened + period - 3e-9
    stop when time = $&moment
    resume
    let last = length(time) - 1
    let closed = v(xdut.capp)[last] - v(xdut.capn)[last]
    let preamp = v(xdut.xcore.prep)[last] - v(xdut.xcore.pren)[last]
    let supply = v(vdd)[last]

    * registered decision
    let moment = opened + period + 1.25*tick
    stop when time = $&moment
    resume
    let last = length(time) - 1
    let decided = v(decision)[last] gt 0.5*v(vdd)[last]
    echo "rec window $&k input $&input closed $&closed swap_b $&swap_b swap_a $&swap_a preamp $&preamp supply $&supply decision $&decided"

    * next input
    if decided
      let high = input
    else
      let low = input
    end
    let input = (low + high)/2
    let level = common + input/2
    alter vinp dc = level
    let level = common - input/2
    alter vinn dc = level
    let k = k + 1
  end
  let base = base + windows + 1
end
.endc
