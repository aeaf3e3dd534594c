* erdoc bias
.subckt bias IBIAS VBP VCN VCM VDD VSS

* PMOS mirrors carry 0.25 uA per um of width at l = 2 um. A tail gated by VBP must use
* l = 2 um and stay above 0.25 V source to drain to copy that density.

* reference sink
* The threshold DAC copies this sink, so each half is 512 um2 (0.17 mV threshold sigma) in 8 um
* fingers. Long channels have a lower threshold than short ones, and V(IBIAS) sits near 0.31 V at 27 C.
xmref_c IBIAS IBIAS nref VSS sg13_lv_nmos w=64u l=8u ng=8 ; wide top half of the self-cascode
xmref nref IBIAS VSS VSS sg13_lv_nmos w=16u l=32u ng=2 ; long bottom half sets the cascode drop

* vbp diode
xmvbp_c VBP IBIAS nvbp VSS sg13_lv_nmos w=64u l=8u ng=8 ; copy of the reference sink
xmvbp nvbp IBIAS VSS VSS sg13_lv_nmos w=16u l=32u ng=2 ; copy of the reference sink
xmvbp_d VBP VBP VDD VDD sg13_lv_pmos w=8u l=2u ng=2 ; 2 uA at the unit density

* cascode gate
* The two wide devices together copy one gm sink cascode (w=8u at 2.2 uA) at its current
* density, so the sink drain sits at the drain voltage of the long device (0.13 V at 27 C).
xmvcn_p VCN VBP VDD VDD sg13_lv_pmos w=8.8u l=2u ng=2 ; 2.2 uA, the current of one sink
xmvcn_c1 VCN VCN nvcn VSS sg13_lv_nmos w=4u l=0.5u ng=1 ; half a gm cascode
xmvcn_c2 VCN VCN nvcn VSS sg13_lv_nmos w=4u l=0.5u ng=1 ; half a gm cascode
xmvcn nvcn VCN VSS VSS sg13_lv_nmos w=2u l=4u ng=1 ; triode, sets sink drain voltage

* common mode reference
xmvcm_p VCM VBP VDD VDD sg13_lv_pmos w=8u l=2u ng=2 ; 2 uA at the unit density
* twenty straight segments in series, in the order drawn
xrvcm1 VCM vcm1 VSS rppd w=0.5u l=19.2u b=0 ; 200 kohm in all, 0.4 V at 2 uA
xrvcm2 vcm1 vcm2 VSS rppd w=0.5u l=19.2u b=0
xrvcm3 vcm2 vcm3 VSS rppd w=0.5u l=19.2u b=0
xrvcm4 vcm3 vcm4 VSS rppd w=0.5u l=19.2u b=0
xrvcm5 vcm4 vcm5 VSS rppd w=0.5u l=19.2u b=0
xrvcm6 vcm5 vcm6 VSS rppd w=0.5u l=19.2u b=0
xrvcm7 vcm6 vcm7 VSS rppd w=0.5u l=19.2u b=0
xrvcm8 vcm7 vcm8 VSS rppd w=0.5u l=19.2u b=0
xrvcm9 vcm8 vcm9 VSS rppd w=0.5u l=19.2u b=0
xrvcm10 vcm9 vcm10 VSS rppd w=0.5u l=19.2u b=0
xrvcm11 vcm10 vcm11 VSS rppd w=0.5u l=19.2u b=0
xrvcm12 vcm11 vcm12 VSS rppd w=0.5u l=19.2u b=0
xrvcm13 vcm12 vcm13 VSS rppd w=0.5u l=19.2u b=0
xrvcm14 vcm13 vcm14 VSS rppd w=0.5u l=19.2u b=0
xrvcm15 vcm14 vcm15 VSS rppd w=0.5u l=19.2u b=0
xrvcm16 vcm15 vcm16 VSS rppd w=0.5u l=19.2u b=0
xrvcm17 vcm16 vcm17 VSS rppd w=0.5u l=19.2u b=0
xrvcm18 vcm17 vcm18 VSS rppd w=0.5u l=19.2u b=0
xrvcm19 vcm18 vcm19 VSS rppd w=0.5u l=19.2u b=0
xrvcm20 vcm19 VSS VSS rppd w=0.5u l=19.2u b=0

.ends bias
