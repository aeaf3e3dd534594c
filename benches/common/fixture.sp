* bench fixture: supplies, reference current, clock, reset and debounce pins; the comparator follows it

.include ../../spice/erdoc.sp

.param tick=312.5n release=1u vcm=0.3

* planned grid: the first strobe after reset lands at start, window k closes at start+k*period
.param start=6.016u period={16*tick}

* supplies and reference, with a step that only the supply bench moves into the run
.param supply_start={vdd} supply_end={vdd} supply_switch=1
vdd vdd 0 pwl(0 {supply_start} {supply_switch} {supply_start} {supply_switch+1u} {supply_end})
vdvdd dvdd 0 pwl(0 {supply_start} {supply_switch} {supply_start} {supply_switch+1u} {supply_end})
iref vdd ibias 2u
rref vdd ibias 100meg

* clock through 50 ohm, 1 ns edges
vclock clock_source 0 pulse(0 {vdd} {tick/4} 1n 1n {tick/2-1n} {tick})
rclock clock_source clock_pad 50
xclock_receiver clock clock_pad dvdd 0 sg13g2_buf_1

* reset and debounce pins
vreset reset_source 0 pwl(0 0 {release} 0 {release+1n} {vdd})
rreset reset_source reset_pad 1k
xreset_receiver reset_n reset_pad dvdd 0 sg13g2_buf_1
xcount2 count2 dvdd 0 sg13g2_tielo
xcount1 count1 dvdd 0 sg13g2_tielo
xcount0 count0 dvdd 0 sg13g2_tiehi

* input pads
xwire_inp inp 0 cparasitic c=50f
xwire_inn inn 0 cparasitic c=50f

