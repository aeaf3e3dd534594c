* trip-point search shared by the offset, supply and threshold benches
* a search is centred on the trip point that its code sets (code * 10 uV, zero for the offset and
* supply benches). window 1 runs at the centre and gives the integrator voltage there, window 2 runs
* a probe step towards the trip point, and the line through the two predicts the integrator's zero
* crossing, wherever the offset puts it. the bisection steps then split a bracket of 2*span around
* that prediction, which only has to hold the share of the trip point that lies after the window's
* end: the latch and the plates' slew until it samples them. that share reached 8.3 uV at ff_hot on
* one of the 60 offset samples with the threshold DAC in place, so 16 uV on each side and five steps
* (search_span and search_windows of the fixture, less the centre and the probe) give 1 uV
* resolution. a trip point outside the bracket makes every step decide the same way, and the
* measurement then fails. every window gives a point of the gain line.
* searches follow each other in one transient, with one settling window between them.
* set before the include: labels (one a search), centres (V, one a search), searches and cap (the
* maximum time step, s).

* source resistance of each input, moved only by the datasheet's source sweep
* Each input is the common mode plus a source of its own half of the signal. alter takes the value
* as text with six digits, which would round 0.3 V plus a microvolt to the nearest microvolt.
.param rsource=1k
vinp inp_common 0 dc {vcm}
vinp_signal inp_source inp_common dc 0
rinp inp_source inp {rsource}
vinn inn_common 0 dc {vcm}
vinn_signal inn_source inn_common dc 0
rinn inn_source inn {rsource}

.control
let tick = 312.5e-9
let period = 16*tick
let probe = 32e-6
let span = search_span
let windows = search_windows
let first = 6.4e-6
let finish = first + ($searches*(windows + 1) - 1)*period + tick

stop when time = $&first
* the maximum step cap, set by each bench: the 10 ns print step alone would cap every step at 10 ns
tran 10n $&finish 0 $&cap
meas tran start when v(strobe)=0.5 rise=1
let base = 0
let index = 0

foreach label $labels
  * a vector of one is a scalar, which ngspice does not index
  if length(centres) gt 1
    let center = centres[index]
  else
    let center = centres
  end
  echo "rec search $label start $&start center $&center"
  let input = center
  let level = input/2
  alter vinp_signal dc = $&level
  let level = -input/2
  alter vinn_signal dc = $&level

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
    if k eq 1
      let centre_closed = closed
      if closed gt 0
        let input = center - probe
      else
        let input = center + probe
      end
    else
      if k eq 2
        let input = center - centre_closed*(input - center)/(closed - centre_closed)
        let low = input - span
        let high = input + span
      else
        if decided
          let high = input
        else
          let low = input
        end
        let input = (low + high)/2
      end
    end
    let level = input/2
    alter vinp_signal dc = $&level
    let level = -input/2
    alter vinn_signal dc = $&level
    let k = k + 1
  end
  let base = base + windows + 1
  let index = index + 1
end
.endc
