* erdoc_seq through d_cosim (icarus)

.subckt erdoc_seq_cosim CLK RST_N COUNT2 COUNT1 COUNT0 THRESHOLD7 THRESHOLD6 THRESHOLD5 THRESHOLD4
+ THRESHOLD3 THRESHOLD2 THRESHOLD1 THRESHOLD0 LOW7 LOW6 LOW5 LOW4 LOW3 LOW2 LOW1 LOW0 WINDOW DEC
+ CHOP DEMOD INTRST STROBE TRIP TRIP_LOW DECISION CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 DVDD VSS

* inputs to events
aindig [CLK RST_N COUNT2 COUNT1 COUNT0 THRESHOLD7 THRESHOLD6 THRESHOLD5 THRESHOLD4
+ THRESHOLD3 THRESHOLD2 THRESHOLD1 THRESHOLD0 LOW7 LOW6 LOW5 LOW4 LOW3 LOW2 LOW1 LOW0 WINDOW DEC]
+ [dclk drst_n dcount2 dcount1 dcount0 dthreshold7 dthreshold6 dthreshold5 dthreshold4
+ dthreshold3 dthreshold2 dthreshold1 dthreshold0 dlow7 dlow6 dlow5 dlow4 dlow3 dlow2 dlow1 dlow0
+ dwindow ddec] seq_in

* sequencer, first node of each list is the msb of din and dout. the vvp
* is built from rtl/erdoc_seq.sv and erdoc_seq_cosim.v into build/rtl
aseq [dclk drst_n dcount2 dcount1 dcount0 dthreshold7 dthreshold6 dthreshold5 dthreshold4
+ dthreshold3 dthreshold2 dthreshold1 dthreshold0 dlow7 dlow6 dlow5 dlow4 dlow3 dlow2 dlow1 dlow0
+ dwindow ddec]
+ [dchop ddemod dintrst dstrobe dtrip dtrip_low ddecision dcode7 dcode6 dcode5 dcode4
+ dcode3 dcode2 dcode1 dcode0] seq_rtl

* events to outputs. the high level follows the vdd parameter, not DVDD,
* which with VSS is a port only. dac_code is unknown, so at vdd/2, until
* the first falling clock edge after power-up
aoutdig [dchop ddemod dintrst dstrobe dtrip dtrip_low ddecision dcode7 dcode6 dcode5 dcode4
+ dcode3 dcode2 dcode1 dcode0]
+ [CHOP DEMOD INTRST STROBE TRIP TRIP_LOW DECISION CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0] seq_out

.model seq_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/erdoc_seq.vvp"]
.model seq_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n)

.ends erdoc_seq_cosim
