* erdoc threshold dac
.subckt dac IBIAS D7 D6 D5 D4 D3 D2 D1 D0 OUTP OUTN VDD VSS

* Every unit always flows into one of the two Rd, so the outputs' common mode does not move with the
* code. The unit is IBIAS/128 (15.6 nA), and a code step moves two units through Rd, 80 uV.
* Bit 7 steers to OUTP when D7 is low, which turns the two's complement code into offset binary, and
* the extra unit on OUTN brings code 0 to 0 V.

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
* the mirror device, in the reference and in every unit alike. More would starve xmsink_cas at ss_cold.
xmref gate_a_ref gate_a VDD VDD sg13_lv_pmos w=128u l=20u ng=128 ; 128 units, 2 uA
xmref_cas gate_a gate_b gate_a_ref VDD sg13_lv_pmos w=64u l=0.5u ng=16 ; 128 cascode units
xrb1 gate_a rb1 VSS rppd w=0.5u l=16.8u b=0 ; 35 kohm in all, 70 mV at 2 uA
xrb2 rb1 rb2 VSS rppd w=0.5u l=16.8u b=0
xrb3 rb2 rb3 VSS rppd w=0.5u l=16.8u b=0
xrb4 rb3 gate_b VSS rppd w=0.5u l=16.8u b=0

* units
* A unit is w = 1 um, l = 20 um: about 1.1% sigma of current, where a narrower one loses to the
* kit's width mismatch and a shorter one to its threshold mismatch.
xmu7 cas7 gate_a VDD VDD sg13_lv_pmos w=128u l=20u ng=128 ; 128 units
xmu6 cas6 gate_a VDD VDD sg13_lv_pmos w=64u l=20u ng=64
xmu5 cas5 gate_a VDD VDD sg13_lv_pmos w=32u l=20u ng=32
xmu4 cas4 gate_a VDD VDD sg13_lv_pmos w=16u l=20u ng=16
xmu3 cas3 gate_a VDD VDD sg13_lv_pmos w=8u l=20u ng=8
xmu2 cas2 gate_a VDD VDD sg13_lv_pmos w=4u l=20u ng=4
xmu1 cas1 gate_a VDD VDD sg13_lv_pmos w=2u l=20u ng=2
xmu0 cas0 gate_a VDD VDD sg13_lv_pmos w=1u l=20u ng=1
xmux casx gate_a VDD VDD sg13_lv_pmos w=1u l=20u ng=1 ; extra unit

* cascodes at the reference's density
xmc7 sw7 gate_b cas7 VDD sg13_lv_pmos w=64u l=0.5u ng=16
xmc6 sw6 gate_b cas6 VDD sg13_lv_pmos w=32u l=0.5u ng=8
xmc5 sw5 gate_b cas5 VDD sg13_lv_pmos w=16u l=0.5u ng=4
xmc4 sw4 gate_b cas4 VDD sg13_lv_pmos w=8u l=0.5u ng=2
xmc3 sw3 gate_b cas3 VDD sg13_lv_pmos w=4u l=0.5u ng=1
xmc2 sw2 gate_b cas2 VDD sg13_lv_pmos w=2u l=0.5u ng=1
xmc1 sw1 gate_b cas1 VDD sg13_lv_pmos w=1u l=0.5u ng=1
xmc0 sw0 gate_b cas0 VDD sg13_lv_pmos w=0.5u l=0.5u ng=1
xmcx swx gate_b casx VDD sg13_lv_pmos w=0.5u l=0.5u ng=1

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
xms2_p OUTP d2_t sw2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xms2_n OUTN d2_b sw2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xms1_p OUTP d1_t sw1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xms1_n OUTN d1_b sw1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xms0_p OUTP d0_t sw0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xms0_n OUTN d0_b sw0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmsx_p OUTP VSS swx VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; off, loads OUTP as the on side loads OUTN
xmsx_n OUTN VDD swx VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; extra unit, always to OUTN

* output resistors
* Each Rd is four straight segments in series, in the order drawn, interleaved with the other Rd.
xrdp1 OUTP rdp1 VSS rppd w=4u l=9.56u b=0 ; 2.55 kohm in all with the contacts, 80 uV a code at 15.6 nA a unit
xrdp2 rdp1 rdp2 VSS rppd w=4u l=9.56u b=0
xrdp3 rdp2 rdp3 VSS rppd w=4u l=9.56u b=0
xrdp4 rdp3 common VSS rppd w=4u l=9.56u b=0
xrdn1 OUTN rdn1 VSS rppd w=4u l=9.56u b=0 ; as Rd of OUTP
xrdn2 rdn1 rdn2 VSS rppd w=4u l=9.56u b=0
xrdn3 rdn2 rdn3 VSS rppd w=4u l=9.56u b=0
xrdn4 rdn3 common VSS rppd w=4u l=9.56u b=0

* common-mode return
* The 4 uA of all units returns through Rcm, so the common mode is 4 uA * (Rd/2 + Rcm) = 0.3 V. It
* follows IBIAS times the rppd sheet, like every other level of the comparator.
xrcm1 common rcm1 VSS rppd w=0.5u l=17.7u b=0 ; 73.7 kohm in all
xrcm2 rcm1 rcm2 VSS rppd w=0.5u l=17.7u b=0
xrcm3 rcm2 rcm3 VSS rppd w=0.5u l=17.7u b=0
xrcm4 rcm3 rcm4 VSS rppd w=0.5u l=17.7u b=0
xrcm5 rcm4 rcm5 VSS rppd w=0.5u l=17.7u b=0
xrcm6 rcm5 rcm6 VSS rppd w=0.5u l=17.7u b=0
xrcm7 rcm6 rcm7 VSS rppd w=0.5u l=17.7u b=0
xrcm8 rcm7 VSS VSS rppd w=0.5u l=17.7u b=0

.ends dac
