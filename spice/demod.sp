* output demodulator
.subckt demod INP INN OUTP OUTN DEM VDD VSS

* gate drivers
xmn_inv1 dem_b DEM VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; only a few min-size gates to drive
xmp_inv1 dem_b DEM VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xmn_inv2 dem_d dem_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; second stage so both phases come from local edges
xmp_inv2 dem_d dem_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1

* phase a, straight (dem low)
xmna_p OUTP dem_b INP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; small keeps the gm node light, ron is not critical
xmpa_p OUTP dem_d INP VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ; wide enough for tens of kohm at 0.55 V and ss_cold
xmna_n OUTN dem_b INN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; as xmna_p
xmpa_n OUTN dem_d INN VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ; as xmpa_p

* phase b, crossed (dem high)
xmnb_p OUTN dem_d INP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; as xmna_p
xmpb_p OUTN dem_b INP VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ; as xmpa_p
xmnb_n OUTP dem_d INN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; as xmna_p
xmpb_n OUTP dem_b INN VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ; as xmpa_p

.ends demod
