* erdoc threshold dac
.subckt dac IBIAS D7 D6 D5 D4 D3 D2 D1 D0 OUTP OUTN VDD VSS

* Every group always flows into one of the two Rd, so the outputs' common mode does not move with the
* code. A group is 8 units of IBIAS/128 (15.6 nA), 125 nA, one w = 8 um device. A code step moves two
* units' worth through Rd, 80 uV. Bits 7 to 3 are groups at the top of Rd; bits 2, 1 and 0 are one
* group each on taps of Rd at 1/2, 1/4 and 1/8 of its resistance, which weights them 4, 2 and 1.
* Bit 7 steers to OUTP when D7 is low, which turns the two's complement code into offset binary, and
* the extra group on OUTN's 1/8 tap brings code 0 to 0 V.

* reference sink, an exact copy of the bias block's self-cascode
* Its drain is held at V(IBIAS) by the cascode xmsink_cas, because the mirror's cascode gate sits 0.2 V to
* 0.6 V above V(IBIAS) over the corners and moves with the supply.
xmsink_c sink_top IBIAS nsink VSS sg13_lv_nmos w=64u l=8u ng=8 ; same as xmref_c in the bias
xmsink nsink IBIAS VSS VSS sg13_lv_nmos w=16u l=32u ng=2 ; same as xmref, 2 uA
xmsink_cas gate_b level sink_top VSS sg13_lv_nmos w=8u l=0.5u ng=2 ; weak inversion, little headroom

* level of the sink cascode
* an eighth-size diode replica of the reference sink sits at V(IBIAS), and xmlevel one gate voltage above it
xmlevel_p level gate_a VDD VDD sg13_lv_pmos w=4u l=5u ng=1 ; about 0.25 uA, not critical
xmlevel level level replica VSS sg13_lv_nmos w=1u l=0.5u ng=1 ; xmsink_cas at an eighth
xmreplica_c replica replica nreplica VSS sg13_lv_nmos w=8u l=8u ng=1 ; xmref_c at an eighth
xmreplica nreplica replica VSS VSS sg13_lv_nmos w=2u l=32u ng=1 ; xmref at an eighth

* self-biased cascode diode
* Rb drops 70 mV between the mirror gate and the cascode gate, which leaves 0.1 V to 0.13 V across
* the mirror device, in the reference and in every group alike. More would starve xmsink_cas at ss_cold.
xmref gate_a_ref gate_a VDD VDD sg13_lv_pmos w=128u l=20u ng=16 ; 16 groups, 2 uA
xmref_cas gate_a gate_b gate_a_ref VDD sg13_lv_pmos w=64u l=0.5u ng=8 ; 4 um of cascode a group
xrb1 gate_a rb1 VSS rppd w=0.5u l=16.8u b=0 ; 35 kohm in all, 70 mV at 2 uA
xrb2 rb1 rb2 VSS rppd w=0.5u l=16.8u b=0
xrb3 rb2 rb3 VSS rppd w=0.5u l=16.8u b=0
xrb4 rb3 gate_b VSS rppd w=0.5u l=16.8u b=0

* groups
* A group is w = 8 um, l = 20 um, the area of eight units of w = 1 um: about 0.4% sigma of current.
* Every current device has this one width, because at these densities a 1 um wide device carries
* 18% more current per width than an 8 um one. One device a group keeps the extracted comparator
* small enough to simulate; 384 separate units made each period about twice as slow.
xmu7 cas7 gate_a VDD VDD sg13_lv_pmos w=128u l=20u ng=16 ; 16 groups
xmu6 cas6 gate_a VDD VDD sg13_lv_pmos w=64u l=20u ng=8
xmu5 cas5 gate_a VDD VDD sg13_lv_pmos w=32u l=20u ng=4
xmu4 cas4 gate_a VDD VDD sg13_lv_pmos w=16u l=20u ng=2
xmu3 cas3 gate_a VDD VDD sg13_lv_pmos w=8u l=20u ng=1
xmu2 cas2 gate_a VDD VDD sg13_lv_pmos w=8u l=20u ng=1 ; on the 1/2 taps
xmu1 cas1 gate_a VDD VDD sg13_lv_pmos w=8u l=20u ng=1 ; on the 1/4 taps
xmu0 cas0 gate_a VDD VDD sg13_lv_pmos w=8u l=20u ng=1 ; on the 1/8 taps
xmux casx gate_a VDD VDD sg13_lv_pmos w=8u l=20u ng=1 ; extra group, on OUTN's 1/8 tap

* cascodes at the reference's density, 4 um a group
xmc7 sw7 gate_b cas7 VDD sg13_lv_pmos w=64u l=0.5u ng=8
xmc6 sw6 gate_b cas6 VDD sg13_lv_pmos w=32u l=0.5u ng=4
xmc5 sw5 gate_b cas5 VDD sg13_lv_pmos w=16u l=0.5u ng=2
xmc4 sw4 gate_b cas4 VDD sg13_lv_pmos w=8u l=0.5u ng=1
xmc3 sw3 gate_b cas3 VDD sg13_lv_pmos w=4u l=0.5u ng=1
xmc2 sw2 gate_b cas2 VDD sg13_lv_pmos w=4u l=0.5u ng=1
xmc1 sw1 gate_b cas1 VDD sg13_lv_pmos w=4u l=0.5u ng=1
xmc0 sw0 gate_b cas0 VDD sg13_lv_pmos w=4u l=0.5u ng=1
xmcx swx gate_b casx VDD sg13_lv_pmos w=4u l=0.5u ng=1

* local inverters
* first stage gives the complement, second the true level, so each switch pair sees equal edges
xmi7_n d7_b D7 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmi7_p d7_b D7 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmt7_n d7_t d7_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmt7_p d7_t d7_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmi6_n d6_b D6 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmi6_p d6_b D6 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmt6_n d6_t d6_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmt6_p d6_t d6_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmi5_n d5_b D5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmi5_p d5_b D5 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmt5_n d5_t d5_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmt5_p d5_t d5_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmi4_n d4_b D4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmi4_p d4_b D4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmt4_n d4_t d4_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmt4_p d4_t d4_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmi3_n d3_b D3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmi3_p d3_b D3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmt3_n d3_t d3_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmt3_p d3_t d3_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmi2_n d2_b D2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmi2_p d2_b D2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmt2_n d2_t d2_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmt2_p d2_t d2_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmi1_n d1_b D1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmi1_p d1_b D1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmt1_n d1_t d1_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmt1_p d1_t d1_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmi0_n d0_b D0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmi0_p d0_b D0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmt0_n d0_t d0_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmt0_p d0_t d0_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* steering switches
* nmos, because the outputs sit at 0.3 V, where a 0.9 V gate drive leaves them well on and the
* cascode drains stay within millivolts of the outputs at every code
xms7_p OUTP d7_b sw7 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; bit 7 inverted
xms7_n OUTN d7_t sw7 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xms6_p OUTP d6_t sw6 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xms6_n OUTN d6_b sw6 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xms5_p OUTP d5_t sw5 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xms5_n OUTN d5_b sw5 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xms4_p OUTP d4_t sw4 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xms4_n OUTN d4_b sw4 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xms3_p OUTP d3_t sw3 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xms3_n OUTN d3_b sw3 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xms2_p rdp4 d2_t sw2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; 1/2 taps
xms2_n rdn4 d2_b sw2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xms1_p rdp2 d1_t sw1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; 1/4 taps
xms1_n rdn2 d1_b sw1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xms0_p rdp1 d0_t sw0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; 1/8 taps
xms0_n rdn1 d0_b sw0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmsx_p rdp1 VSS swx VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; off, loads rdp1 as the on side loads rdn1
xmsx_n rdn1 VDD swx VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; extra group, always to rdn1

* output resistors
* Each Rd is eight equal segments in series, interleaved with the other Rd in the order drawn. The
* node rdpK (rdnK) stands K/8 of Rd above the common node.
xrdp8 OUTP rdp7 VSS rppd w=4u l=4.645u b=0 ; 318.5 ohm with the contacts, 2.55 kohm in all, 80 uV a code
xrdp7 rdp7 rdp6 VSS rppd w=4u l=4.645u b=0
xrdp6 rdp6 rdp5 VSS rppd w=4u l=4.645u b=0
xrdp5 rdp5 rdp4 VSS rppd w=4u l=4.645u b=0
xrdp4 rdp4 rdp3 VSS rppd w=4u l=4.645u b=0
xrdp3 rdp3 rdp2 VSS rppd w=4u l=4.645u b=0
xrdp2 rdp2 rdp1 VSS rppd w=4u l=4.645u b=0
xrdp1 rdp1 common VSS rppd w=4u l=4.645u b=0
xrdn8 OUTN rdn7 VSS rppd w=4u l=4.645u b=0 ; as Rd of OUTP
xrdn7 rdn7 rdn6 VSS rppd w=4u l=4.645u b=0
xrdn6 rdn6 rdn5 VSS rppd w=4u l=4.645u b=0
xrdn5 rdn5 rdn4 VSS rppd w=4u l=4.645u b=0
xrdn4 rdn4 rdn3 VSS rppd w=4u l=4.645u b=0
xrdn3 rdn3 rdn2 VSS rppd w=4u l=4.645u b=0
xrdn2 rdn2 rdn1 VSS rppd w=4u l=4.645u b=0
xrdn1 rdn1 common VSS rppd w=4u l=4.645u b=0

* common-mode return
* The 4.375 uA of all groups returns through Rcm. The 31 groups at the top of Rd and the four on taps
* (1/2 + 1/4 + 1/8 + 1/8 of a group at the top) lift the common mode by 4 uA * Rd/2, and
* 4.375 uA * Rcm makes up the rest of 0.3 V. It follows IBIAS times the rppd sheet, like every other
* level of the comparator.
xrcm1 common rcm1 VSS rppd w=0.5u l=16.16u b=0 ; 66.8 kohm in all
xrcm2 rcm1 rcm2 VSS rppd w=0.5u l=16.16u b=0
xrcm3 rcm2 rcm3 VSS rppd w=0.5u l=16.16u b=0
xrcm4 rcm3 rcm4 VSS rppd w=0.5u l=16.16u b=0
xrcm5 rcm4 rcm5 VSS rppd w=0.5u l=16.16u b=0
xrcm6 rcm5 rcm6 VSS rppd w=0.5u l=16.16u b=0
xrcm7 rcm6 rcm7 VSS rppd w=0.5u l=16.16u b=0
xrcm8 rcm7 VSS VSS rppd w=0.5u l=16.16u b=0

.ends dac
