* bench rig: the fixture, the sequencer and the comparator
* the model bench repeats the fixture and the comparator with sources in place of the sequencer,
* so keep every kit device here in the same order: the mismatch draws follow the order of the instances

.include fixture.sp
.include ../cosim/seq.sp

xsequencer clock reset_n count2 count1 count0 threshold7 threshold6 threshold5 threshold4 threshold3 threshold2 threshold1 threshold0
+ low7 low6 low5 low4 low3 low2 low1 low0 window dec chop demod intrst strobe trip trip_low decision
+ code7 code6 code5 code4 code3 code2 code1 code0 dvdd 0 erdoc_seq_cosim
xdut inp inn ibias chop demod intrst strobe code7 code6 code5 code4 code3 code2 code1 code0 dec vdd 0 dvdd erdoc

* window mode pins, held for the whole run. they follow the comparator, so that its mismatch draws
* stay those of the model bench, which has no window pins
.param window_mode=0 low_code=0
.param low_word={low_code < 0 ? low_code + 256 : low_code}
vwindow window_source 0 {vdd*window_mode}
rwindow window_source window_pad 1k
xwindow_receiver window window_pad dvdd 0 sg13g2_buf_1
vlow7 low_source7 0 {vdd*(floor(low_word/128) - 2*floor(low_word/256))}
rlow7 low_source7 low_pad7 1k
xlow7_receiver low7 low_pad7 dvdd 0 sg13g2_buf_1
vlow6 low_source6 0 {vdd*(floor(low_word/64) - 2*floor(low_word/128))}
rlow6 low_source6 low_pad6 1k
xlow6_receiver low6 low_pad6 dvdd 0 sg13g2_buf_1
vlow5 low_source5 0 {vdd*(floor(low_word/32) - 2*floor(low_word/64))}
rlow5 low_source5 low_pad5 1k
xlow5_receiver low5 low_pad5 dvdd 0 sg13g2_buf_1
vlow4 low_source4 0 {vdd*(floor(low_word/16) - 2*floor(low_word/32))}
rlow4 low_source4 low_pad4 1k
xlow4_receiver low4 low_pad4 dvdd 0 sg13g2_buf_1
vlow3 low_source3 0 {vdd*(floor(low_word/8) - 2*floor(low_word/16))}
rlow3 low_source3 low_pad3 1k
xlow3_receiver low3 low_pad3 dvdd 0 sg13g2_buf_1
vlow2 low_source2 0 {vdd*(floor(low_word/4) - 2*floor(low_word/8))}
rlow2 low_source2 low_pad2 1k
xlow2_receiver low2 low_pad2 dvdd 0 sg13g2_buf_1
vlow1 low_source1 0 {vdd*(floor(low_word/2) - 2*floor(low_word/4))}
rlow1 low_source1 low_pad1 1k
xlow1_receiver low1 low_pad1 dvdd 0 sg13g2_buf_1
vlow0 low_source0 0 {vdd*(floor(low_word/1) - 2*floor(low_word/2))}
rlow0 low_source0 low_pad0 1k
xlow0_receiver low0 low_pad0 dvdd 0 sg13g2_buf_1
