* trip-point search shared by the offset, supply and threshold benches
* a search is centred on the trip point that its code sets (code * 10 uV, zero for the offset and
* supply benches). window 1 runs at the centre and gives the integrator voltage there. window 2 runs
* a probe of span/2 (8 uV) to the side where window 1 put the trip point. Where the two decide apart,
* they hold the trip point in span/2, and search_windows - 4 bisection steps (three) split that to
* 1 uV: the search ends after five windows. Where they decide alike, the line through the two
* predicts the integrator's zero crossing, wherever the offset puts it, and search_windows - 2
* bisection steps (five) split a bracket of 2*span around that prediction to 1 uV. That bracket only
* has to hold the share of the trip point that lies after the window's end: the latch and the
* plates' slew until it samples them. That share reached 8.3 uV at ff_hot on one of the 60 offset
* samples with the threshold DAC in place, hence 16 uV on each side (search_span and search_windows
* of the fixture). A trip point outside it makes every step decide the same way, and the measurement
* then fails. every window gives a point of the gain line.
* the transient pauses once a window, 1.25 ticks after the strobe, to read the registered decision
* and set the next input; the plates, the preamplifier and the supply are read 3 ns before each
* phase swap and the strobe, between the time points around those moments.
* searches follow each other in one transient, with one settling window between them, each on the
* grid of search_windows windows: a search that ends after five leaves the rest of its windows
* unused, and the transient ends with the last search. window 1 of the first search is the first
* window after the reset: it runs at the first centre from the operating point on.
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
let span = search_span
let windows = search_windows
let probe = span/2
* the sequencer opens a window at tick 2 (int_reset falls) and strobes at tick 0 of the next period,
* 14 ticks later. the first window opens about 1.6 us into the transient (the reset's release at 1 us
* and its synchroniser), so the transient pauses at 2.5 us and takes the first strobe from there. the
* last decision is read 1.25 ticks after the last strobe, which comes about 6 us plus a period for
* each window after window 1
let opening = 2.5e-6
let finish = 6.4e-6 + ($searches*(windows + 1) - 2)*period + tick

* a vector of one is a scalar, which ngspice does not index
if length(centres) gt 1
  let center = centres[0]
else
  let center = centres
end
let level = center/2
alter vinp_signal dc = $&level
let level = -center/2
alter vinn_signal dc = $&level

stop when time = $&opening
* the maximum step cap, set by each bench: the 10 ns print step alone would cap every step at 10 ns
tran 10n $&finish 0 $&cap
meas tran window_open when v(intrst)=0.5 fall=1
let start = window_open + 14*tick
let base = 0
let index = 0

foreach label $labels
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
  let ending = windows
  while k le ending
    * window k closes at start + (base + k - 1)*period
    let opened = start + (base + k - 2)*period

    * registered decision
    let moment = opened + period + 1.25*tick
    stop when time = $&moment
    resume
    let last = length(time) - 1
    let decided = v(decision)[last] gt 0.5*v(vdd)[last]

    * plates 3 ns before the phase swaps and the strobe, between the time points around each
    let plates = v(xdut.capp) - v(xdut.capn)
    let preamp_out = v(xdut.xcore.prep) - v(xdut.xcore.pren)
    let moment = opened + 5.5*tick - 3e-9
    meas tran plates_b find plates at=$&moment
    let swap_b = plates_b
    let moment = opened + 12.5*tick - 3e-9
    meas tran plates_a find plates at=$&moment
    let swap_a = plates_a
    let moment = opened + period - 3e-9
    meas tran plates_closed find plates at=$&moment
    let closed = plates_closed
    meas tran preamp_closed find preamp_out at=$&moment
    let preamp = preamp_closed
    meas tran supply_closed find v(vdd) at=$&moment
    let supply = supply_closed
    echo "rec window $&k input $&input closed $&closed swap_b $&swap_b swap_a $&swap_a preamp $&preamp supply $&supply decision $&decided"

    * next input
    if k eq 1
      let centre_closed = closed
      let centre_decided = decided
      * a 1 says that the input is above the trip point
      if decided
        let input = center - probe
      else
        let input = center + probe
      end
    else
      if k eq 2
        if decided eq centre_decided
          let input = center - centre_closed*(input - center)/(closed - centre_closed)
          let low = input - span
          let high = input + span
        else
          if decided
            let low = center
            let high = input
          else
            let low = input
            let high = center
          end
          let input = (low + high)/2
          let ending = windows - 2
        end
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
