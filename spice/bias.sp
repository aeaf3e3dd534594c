* erdoc bias
.subckt bias IBIAS VBP VCN VCM VDD VSS

* PMOS mirrors carry 0.25 uA per um of width at l = 2 um. A tail gated by VBP must use
* l = 2 um and stay above 0.25 V source to drain to copy that density.

* reference sink
xmref_c IBIAS IBIAS nref VSS sg13_lv_nmos w=8u l=1u ng=2 ; wide top half of the self-cascode
xmref nref IBIAS VSS VSS sg13_lv_nmos w=2u l=4u ng=1 ; long bottom half sets the cascode drop

* vbp diode
xmvbp_c VBP IBIAS nvbp VSS sg13_lv_nmos w=8u l=1u ng=2 ; copy of the reference sink
xmvbp nvbp IBIAS VSS VSS sg13_lv_nmos w=2u l=4u ng=1 ; copy of the reference sink
xmvbp_d VBP VBP VDD VDD sg13_lv_pmos w=8u l=2u ng=2 ; 2 uA at the unit density

* cascode gate
* The two wide devices are copies of the gm sink cascode at its own current density,
* so the sink drain sits at the drain voltage of the long device (0.13 V at 27 C).
xmvcn_p VCN VBP VDD VDD sg13_lv_pmos w=8.8u l=2u ng=2 ; 2.2 uA, twice one sink
xmvcn_c1 VCN VCN nvcn VSS sg13_lv_nmos w=4u l=0.5u ng=1 ; gm cascode copy
xmvcn_c2 VCN VCN nvcn VSS sg13_lv_nmos w=4u l=0.5u ng=1 ; gm cascode copy
xmvcn nvcn VCN VSS VSS sg13_lv_nmos w=2u l=4u ng=1 ; triode, sets sink drain voltage

* common mode reference
xmvcm_p VCM VBP VDD VDD sg13_lv_pmos w=8u l=2u ng=2 ; 2 uA at the unit density
xrvcm VCM VSS VSS rppd w=0.5u l=384u b=0 ; 200 kohm, 0.4 V at 2 uA

.ends bias
