* erdoc preamp
.subckt preamp INP INN OUTP OUTN VBP VDD VSS

* tail
xmtail tail VBP VDD VDD sg13_lv_pmos w=135.6u l=2u ng=12 ; 34 uA at the bias unit density, thermal noise of the pair

* input pair
* OUTP is the drain of the INN device, so OUTP rises with INP - INN.
xminp OUTN INP tail tail sg13_lv_pmos w=480u l=0.5u ng=24 ; 240 um2, sets the 1/f noise at 200 kHz
xminn OUTP INN tail tail sg13_lv_pmos w=480u l=0.5u ng=24 ; as xminp

* loads
* Each load is four straight segments in series, in the order drawn, interleaved with the other load.
xrloadp1 OUTP loadp1 VSS rppd w=2u l=34.1u b=0 ; 17.7 kohm in all, 0.3 V output common mode at 17 uA
xrloadp2 loadp1 loadp2 VSS rppd w=2u l=34.1u b=0
xrloadp3 loadp2 loadp3 VSS rppd w=2u l=34.1u b=0
xrloadp4 loadp3 VSS VSS rppd w=2u l=34.1u b=0
xrloadn1 OUTN loadn1 VSS rppd w=2u l=34.1u b=0 ; 17.7 kohm in all, 0.3 V output common mode at 17 uA
xrloadn2 loadn1 loadn2 VSS rppd w=2u l=34.1u b=0
xrloadn3 loadn2 loadn3 VSS rppd w=2u l=34.1u b=0
xrloadn4 loadn3 VSS VSS rppd w=2u l=34.1u b=0

.ends preamp
