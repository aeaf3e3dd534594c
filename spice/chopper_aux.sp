* threshold chopper
.subckt chopper_aux INP INN OUTP OUTN CHA CHB VDD VSS

* gate drivers
xmna_inv cha_b CHA VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; as the input chopper's
xmpa_inv cha_b CHA VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmnb_inv chb_b CHB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpb_inv chb_b CHB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* Each switch is a quarter of an input switch on gates an eighth the size, so its injected step
* is twice the input chopper's and a quarter of it at the input once divided by the pair ratio.
* phase a, straight
xmna_p OUTP CHA INP VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 ; ron noise divided by 8 at the input
xmpa_p OUTP cha_b INP VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 ; matches nmos overlap charge
xmna_n OUTN CHA INN VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 ; as xmna_p
xmpa_n OUTN cha_b INN VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 ; as xmpa_p

* phase b, crossed
xmnb_p OUTP CHB INN VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 ; as xmna_p
xmpb_p OUTP chb_b INN VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 ; as xmpa_p
xmnb_n OUTN CHB INP VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 ; as xmna_p
xmpb_n OUTN chb_b INP VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 ; as xmpa_p

.ends chopper_aux
