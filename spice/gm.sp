* erdoc gm
.subckt gm INP INN OUTP OUTN CAPP CAPN CMO SG VBP VCN VCM VDD VSS

* tail
xmtail tail VBP VDD VDD sg13_lv_pmos w=17.6u l=2u ng=4 ; 4.4 uA at the bias unit density

* input pair
* The pair sits in a VDD well because the body effect lifts its source by about 80 mV,
* which keeps the drains saturated at 0.4 V output at ff and 85 C. OUTP is the drain
* of the INN device, so current is sourced into OUTP when INP > INN.
xminp OUTN INP tail VDD sg13_lv_pmos w=45u l=2.5u ng=6 ; long for output resistance, wide for gm, narrow for the output node capacitance
xminn OUTP INN tail VDD sg13_lv_pmos w=45u l=2.5u ng=6 ; as xminp

* cascoded sinks
xmcasp OUTP VCN sinkp VSS sg13_lv_nmos w=8u l=0.5u ng=2 ; weak inversion for swing, small drain
xmsinkp sinkp SG VSS VSS sg13_lv_nmos w=12u l=3u ng=2 ; 36 um2 for offset, twice the CMO diode
xmcasn OUTN VCN sinkn VSS sg13_lv_nmos w=8u l=0.5u ng=2 ; as xmcasp
xmsinkn sinkn SG VSS VSS sg13_lv_nmos w=12u l=3u ng=2 ; as xmsinkp

* cmfb tails
xmtailp cmtp VBP VDD VDD sg13_lv_pmos w=4.4u l=2u ng=1 ; 1.1 uA at the bias unit density
xmtailn cmtn VBP VDD VDD sg13_lv_pmos w=4.4u l=2u ng=1 ; 1.1 uA at the bias unit density

* cmfb sense pairs
* A capacitor common mode above VCM steers tail current to the VCM devices, into CMO,
* so the sinks pull harder.
xmsensep dump CAPP cmtp cmtp sg13_lv_pmos w=6u l=1u ng=1 ; moderate gain sets loop bandwidth
xmrefp CMO VCM cmtp cmtp sg13_lv_pmos w=6u l=1u ng=1 ; matches sense device
xmsensen dump CAPN cmtn cmtn sg13_lv_pmos w=6u l=1u ng=1 ; moderate gain sets loop bandwidth
xmrefn CMO VCM cmtn cmtn sg13_lv_pmos w=6u l=1u ng=1 ; matches sense device

* cmfb loads
xmcmo CMO CMO VSS VSS sg13_lv_nmos w=6u l=3u ng=1 ; 1.1 uA in balance, 1:2 into each sink
xmdump dump dump VSS VSS sg13_lv_nmos w=6u l=3u ng=1 ; equalizes sense drain voltages

.ends gm
