* erdoc preamp
.subckt preamp INP INN OUTP OUTN VBP VDD VSS

* tail
xmtail tail VBP VDD VDD sg13_lv_pmos w=120u l=2u ng=12 ; 30 uA at the bias unit density

* input pair
* OUTP is the drain of the INN device, so OUTP rises with INP - INN.
xminp OUTN INP tail tail sg13_lv_pmos w=240u l=0.5u ng=24 ; 120 um2 for offset and 1/f, gm/id near 26
xminn OUTP INN tail tail sg13_lv_pmos w=240u l=0.5u ng=24 ; 120 um2 for offset and 1/f, gm/id near 26

* loads
* Each load is four straight segments in series, in the order drawn, interleaved with the other load.
xrloadp1 OUTP loadp1 VSS rppd w=2u l=38.5u b=0 ; 20 kohm in all, 0.3 V output common mode at 15 uA
xrloadp2 loadp1 loadp2 VSS rppd w=2u l=38.5u b=0
xrloadp3 loadp2 loadp3 VSS rppd w=2u l=38.5u b=0
xrloadp4 loadp3 VSS VSS rppd w=2u l=38.5u b=0
xrloadn1 OUTN loadn1 VSS rppd w=2u l=38.5u b=0 ; 20 kohm in all, 0.3 V output common mode at 15 uA
xrloadn2 loadn1 loadn2 VSS rppd w=2u l=38.5u b=0
xrloadn3 loadn2 loadn3 VSS rppd w=2u l=38.5u b=0
xrloadn4 loadn3 VSS VSS rppd w=2u l=38.5u b=0

.ends preamp
