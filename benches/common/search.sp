* trip-point search shared by the offset and supply benches
* in each search, window 1 settles, window 2 runs at 0 and window 3 at +100 uV, then the input is
* bisected in a bracket of 2*span around the trip point that windows 2 and 3 predict. the bracket
* only has to hold the latch term, at most 8.5 uV over the 60 offset samples of the extracted core,
* so 64 uV and seven steps keep the 1 uV resolution.
* searches follow each other in one transient, with one more settling window between them.

vinp inp_source 0 dc {vcm}
rinp inp_source inp 1k
vinn inn_source 0 dc {vcm}
rinn inn_source inn 1k

.control
let tick = 312.5e-9
let period = 16*tick
let common = 0.3
let probe = 100e-6
let span = 64e-6
let steps = 7
let windows = 3 + steps
let first = 6.4e-6
let finish = first + ($searches*(windows + 1) - 1)*period + tick

stop when time = $&first
tran 10n $&finish
meas tran start when v(strobe)=0.5 rise=1
let base = 0

foreach label $supplies
  echo "rec supply $label start $&start"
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
    if k eq 2
      let zero = closed
      let input = probe
    end
    if k eq 3
      let gain = (closed - zero)/probe
      let low = -zero/gain - span
      let high = -zero/gain + span
      let input = (low + high)/2
    end
    if k gt 3
      if decided
        let high = input
      else
        let low = input
      end
      let input = (low + high)/2
    end
    let level = common + input/2
    alter vinp dc = level
    let level = common - input/2
    alter vinn dc = level
    let k = k + 1
  end
  let base = base + windows + 1
end
.endc
