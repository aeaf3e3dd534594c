* bench rig: the fixture, the sequencer and the comparator
* the model bench repeats the fixture and the comparator with sources in place of the sequencer,
* so keep every kit device here in the same order: the mismatch draws follow the order of the instances

.include fixture.sp
.include ../cosim/seq.sp

xsequencer clock reset_n count2 count1 count0 threshold7 threshold6 threshold5 threshold4 threshold3 threshold2 threshold1 threshold0
+ dec chop demod intrst strobe trip decision code7 code6 code5 code4 code3 code2 code1 code0 dvdd 0 erdoc_seq_cosim
xdut inp inn ibias chop demod intrst strobe code7 code6 code5 code4 code3 code2 code1 code0 dec vdd 0 dvdd erdoc
