* input chopper
.subckt chopper_in INP INN OUTP OUTN CHA CHB VDD VSS

* gate drivers
xmna_inv cha_b CHA VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; min-size local inverter, small load on the buffer
xmpa_inv cha_b CHA VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; twice the nmos for a centred trip point
xmnb_inv chb_b CHB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; same as phase a, keeps the edges matched
xmpb_inv chb_b CHB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; same as phase a

* phase a, straight
xmna_p OUTP CHA INP VSS sg13_lv_nmos w=3.6u l=0.13u ng=1 ; sets ron at 0.3 V, wide for noise at ff_hot, 0.6 kohm at ss_cold
xmpa_p OUTP cha_b INP VDD sg13_lv_pmos w=3.6u l=0.13u ng=1 ; matches nmos overlap charge, barely on at 0.3 V
xmna_n OUTN CHA INN VSS sg13_lv_nmos w=3.6u l=0.13u ng=1 ; as xmna_p
xmpa_n OUTN cha_b INN VDD sg13_lv_pmos w=3.6u l=0.13u ng=1 ; as xmpa_p

* phase b, crossed
xmnb_p OUTP CHB INN VSS sg13_lv_nmos w=3.6u l=0.13u ng=1 ; as xmna_p
xmpb_p OUTP chb_b INN VDD sg13_lv_pmos w=3.6u l=0.13u ng=1 ; as xmpa_p
xmnb_n OUTN CHB INP VSS sg13_lv_nmos w=3.6u l=0.13u ng=1 ; as xmna_p
xmpb_n OUTN chb_b INP VDD sg13_lv_pmos w=3.6u l=0.13u ng=1 ; as xmpa_p

.ends chopper_in
