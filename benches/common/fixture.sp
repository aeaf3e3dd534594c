* bench fixture: supplies, reference current, clock, reset and debounce pins; the comparator follows it

.include ../../spice/erdoc.sp

.param tick=312.5n release=1u vcm=0.3

* planned grid: the first strobe after reset lands at start, window k closes at start+k*period
.param start=6.016u period={16*tick}

* one trip-point search of common/search.sp: its windows at most (the centre, the probe and five
* bisection steps; the supply and threshold benches time their switches by them) and the half-width
* of its bracket, 1 uV resolution. the datasheet's source sweep widens both together
.param search_windows=7 search_span=16u
.csparam search_windows={search_windows}
.csparam search_span={search_span}

* supplies and reference, with a step that only the supply bench moves into the run
.param supply_start={vdd} supply_end={vdd} supply_switch=1
vdd vdd 0 pwl(0 {supply_start} {supply_switch} {supply_start} {supply_switch+1u} {supply_end})
vdvdd dvdd 0 pwl(0 {supply_start} {supply_switch} {supply_start} {supply_switch+1u} {supply_end})
* the threshold benches replace the fixed reference with their own and set iref to zero
.param iref=2u
iref vdd ibias {iref}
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

* threshold code pins, two's complement: code_first until code_switch, then code_second, which
* only the threshold benches move
.param code_first=0 code_second=0 code_switch=1
.param first_word={code_first < 0 ? code_first + 256 : code_first}
.param second_word={code_second < 0 ? code_second + 256 : code_second}
.param first7={floor(first_word/128) - 2*floor(first_word/256)} second7={floor(second_word/128) - 2*floor(second_word/256)}
.param first6={floor(first_word/64) - 2*floor(first_word/128)} second6={floor(second_word/64) - 2*floor(second_word/128)}
.param first5={floor(first_word/32) - 2*floor(first_word/64)} second5={floor(second_word/32) - 2*floor(second_word/64)}
.param first4={floor(first_word/16) - 2*floor(first_word/32)} second4={floor(second_word/16) - 2*floor(second_word/32)}
.param first3={floor(first_word/8) - 2*floor(first_word/16)} second3={floor(second_word/8) - 2*floor(second_word/16)}
.param first2={floor(first_word/4) - 2*floor(first_word/8)} second2={floor(second_word/4) - 2*floor(second_word/8)}
.param first1={floor(first_word/2) - 2*floor(first_word/4)} second1={floor(second_word/2) - 2*floor(second_word/4)}
.param first0={floor(first_word/1) - 2*floor(first_word/2)} second0={floor(second_word/1) - 2*floor(second_word/2)}
vthreshold7 threshold_source7 0 pwl(0 {vdd*first7} {code_switch} {vdd*first7} {code_switch+1n} {vdd*second7})
rthreshold7 threshold_source7 threshold_pad7 1k
xthreshold7_receiver threshold7 threshold_pad7 dvdd 0 sg13g2_buf_1
vthreshold6 threshold_source6 0 pwl(0 {vdd*first6} {code_switch} {vdd*first6} {code_switch+1n} {vdd*second6})
rthreshold6 threshold_source6 threshold_pad6 1k
xthreshold6_receiver threshold6 threshold_pad6 dvdd 0 sg13g2_buf_1
vthreshold5 threshold_source5 0 pwl(0 {vdd*first5} {code_switch} {vdd*first5} {code_switch+1n} {vdd*second5})
rthreshold5 threshold_source5 threshold_pad5 1k
xthreshold5_receiver threshold5 threshold_pad5 dvdd 0 sg13g2_buf_1
vthreshold4 threshold_source4 0 pwl(0 {vdd*first4} {code_switch} {vdd*first4} {code_switch+1n} {vdd*second4})
rthreshold4 threshold_source4 threshold_pad4 1k
xthreshold4_receiver threshold4 threshold_pad4 dvdd 0 sg13g2_buf_1
vthreshold3 threshold_source3 0 pwl(0 {vdd*first3} {code_switch} {vdd*first3} {code_switch+1n} {vdd*second3})
rthreshold3 threshold_source3 threshold_pad3 1k
xthreshold3_receiver threshold3 threshold_pad3 dvdd 0 sg13g2_buf_1
vthreshold2 threshold_source2 0 pwl(0 {vdd*first2} {code_switch} {vdd*first2} {code_switch+1n} {vdd*second2})
rthreshold2 threshold_source2 threshold_pad2 1k
xthreshold2_receiver threshold2 threshold_pad2 dvdd 0 sg13g2_buf_1
vthreshold1 threshold_source1 0 pwl(0 {vdd*first1} {code_switch} {vdd*first1} {code_switch+1n} {vdd*second1})
rthreshold1 threshold_source1 threshold_pad1 1k
xthreshold1_receiver threshold1 threshold_pad1 dvdd 0 sg13g2_buf_1
vthreshold0 threshold_source0 0 pwl(0 {vdd*first0} {code_switch} {vdd*first0} {code_switch+1n} {vdd*second0})
rthreshold0 threshold_source0 threshold_pad0 1k
xthreshold0_receiver threshold0 threshold_pad0 dvdd 0 sg13g2_buf_1

* input pads
xwire_inp inp 0 cparasitic c=50f
xwire_inn inn 0 cparasitic c=50f

* reference pad. Without it the transient could stall at ibias, which an ideal current source drives
* into the gates of the large reference sink and its DAC copy alone.
xwire_ibias ibias 0 cparasitic c=50f

