* integrating capacitors with differential reset
.subckt integrator CAPP CAPN RST VDD VSS

* capacitors, one unit a line, drawn ABBA over BAAB with CAPP on A
xcap_p1 CAPP VSS cap_cmim w=31.57u l=31.57u ; four units give 6.000 pF at typical including the sidewall term
xcap_p2 CAPP VSS cap_cmim w=31.57u l=31.57u ; as xcap_p1
xcap_p3 CAPP VSS cap_cmim w=31.57u l=31.57u ; as xcap_p1
xcap_p4 CAPP VSS cap_cmim w=31.57u l=31.57u ; as xcap_p1
xcap_n1 CAPN VSS cap_cmim w=31.57u l=31.57u ; as xcap_p1
xcap_n2 CAPN VSS cap_cmim w=31.57u l=31.57u ; as xcap_p1
xcap_n3 CAPN VSS cap_cmim w=31.57u l=31.57u ; as xcap_p1
xcap_n4 CAPN VSS cap_cmim w=31.57u l=31.57u ; as xcap_p1

* reset switch
xmn_inv rst_b RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; local inverter for the pmos half
xmp_inv rst_b RST VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmn_rst CAPP RST CAPN VSS sg13_lv_nmos w=2u l=0.5u ng=1 ; long channel cuts off-state leakage at 85 C, wide enough that 6 pF settles in a fraction of the reset
xmp_rst CAPP rst_b CAPN VDD sg13_lv_pmos w=2u l=0.5u ng=1 ; keeps ron low when a plate sits near 0.7 V
.ends integrator
