* erdoc preamp
.subckt preamp INP INN OUTP OUTN VBP VDD VSS

* tail
xmtail tail VBP VDD VDD sg13_lv_pmos w=120u l=2u ng=12 ; 30 uA at the bias unit density

* input pair
* OUTP is the drain of the INN device, so OUTP rises with INP - INN.
xminp OUTN INP tail tail sg13_lv_pmos w=240u l=0.5u ng=24 ; 120 um2 for offset and 1/f, gm/id near 26
xminn OUTP INN tail tail sg13_lv_pmos w=240u l=0.5u ng=24 ; 120 um2 for offset and 1/f, gm/id near 26

* loads
xrloadp OUTP VSS VSS rppd w=2u l=154u b=0 ; 20 kohm, 0.3 V output common mode at 15 uA
xrloadn OUTN VSS VSS rppd w=2u l=154u b=0 ; 20 kohm, 0.3 V output common mode at 15 uA

* wire loads
xwirep OUTP VSS cparasitic c=10f
xwiren OUTN VSS cparasitic c=10f
xwiret tail VSS cparasitic c=10f

.ends preamp
