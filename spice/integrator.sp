* integrating capacitors with differential reset
.subckt integrator CAPP CAPN RST VDD VSS

* capacitors
xcap_p CAPP VSS cap_cmim w=44.67u l=44.67u ; 3.000 pF at typical including the sidewall term
xcap_n CAPN VSS cap_cmim w=44.67u l=44.67u ; as xcap_p

* reset switch
xmn_inv rst_b RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; local inverter for the pmos half
xmp_inv rst_b RST VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmn_rst CAPP RST CAPN VSS sg13_lv_nmos w=1u l=0.5u ng=1 ; long channel cuts off-state leakage at 85 C, settles in a fraction of the reset
xmp_rst CAPP rst_b CAPN VDD sg13_lv_pmos w=1u l=0.5u ng=1 ; keeps ron low when a plate sits near 0.7 V

* wire loads
xwire_capp CAPP VSS cparasitic c=5f
xwire_capn CAPN VSS cparasitic c=5f
.ends integrator
