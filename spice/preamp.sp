* erdoc preamp
.subckt preamp INP INN AUXP AUXN OUTP OUTN VBP VDD VSS

* tails
* Both tails are fingers of 16.95 um in one row, so the threshold pair's current is an eighth of
* the input pair's by matching.
xmtail tail VBP VDD VDD sg13_lv_pmos w=135.6u l=2u ng=8 ; 34 uA at the bias unit density, thermal noise of the pair
xmtail_aux tail_aux VBP VDD VDD sg13_lv_pmos w=16.95u l=2u ng=1 ; an eighth of xmtail

* input pair
* OUTP is the drain of the INN device, so OUTP rises with INP - INN. Both pairs sit in a VDD well,
* which lifts their sources and keeps the drains saturated at ff and 85 C.
xminp OUTN INP tail VDD sg13_lv_pmos w=480u l=0.5u ng=32 ; 240 um2, sets the 1/f noise at 200 kHz
xminn OUTP INN tail VDD sg13_lv_pmos w=480u l=0.5u ng=32 ; as xminp

* threshold pair
* An eighth of the input pair at its current density and length, in the same array and well.
* Its drains are crossed against the input pair, so the output follows (INP - INN) - (AUXP - AUXN)/8.
xmauxp OUTP AUXP tail_aux VDD sg13_lv_pmos w=60u l=0.5u ng=4 ; four of the input pair's 15 um fingers
xmauxn OUTN AUXN tail_aux VDD sg13_lv_pmos w=60u l=0.5u ng=4 ; as xmauxp

* loads
* Each load is four straight segments in series, in the order drawn, interleaved with the other load.
* The output common mode is 0.34 V at tt, above the usual 0.3 V, because A1 then holds the
* transconductor's noise down with the threshold pair's current in the loads. The transconductor
* tail keeps 0.29 V at ss_cold.
xrloadp1 OUTP loadp1 VSS rppd w=2u l=36.5u b=0 ; 19 kohm in all
xrloadp2 loadp1 loadp2 VSS rppd w=2u l=36.5u b=0
xrloadp3 loadp2 loadp3 VSS rppd w=2u l=36.5u b=0
xrloadp4 loadp3 VSS VSS rppd w=2u l=36.5u b=0
xrloadn1 OUTN loadn1 VSS rppd w=2u l=36.5u b=0 ; 19 kohm in all
xrloadn2 loadn1 loadn2 VSS rppd w=2u l=36.5u b=0
xrloadn3 loadn2 loadn3 VSS rppd w=2u l=36.5u b=0
xrloadn4 loadn3 VSS VSS rppd w=2u l=36.5u b=0

.ends preamp
