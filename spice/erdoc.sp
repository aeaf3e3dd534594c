* erdoc: analog core, integrator, latch, bias, threshold DAC and the standard-cell drivers from the sequencer

.include erdoc_core.sp
.include dac.sp

.subckt erdoc INP INN IBIAS CHOP DEMOD INTRST STROBE CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 DEC VDD VSS DVDD

* drivers on the digital supply
xphases CHOP cha chb DVDD VSS phases
xdemod_buffer dem DEMOD DVDD VSS sg13g2_buf_2
xreset_buffer rst INTRST DVDD VSS sg13g2_buf_2
xstrobe_buffer stb STROBE DVDD VSS sg13g2_buf_4
xcode7_buffer d7 CODE7 DVDD VSS sg13g2_buf_1
xcode6_buffer d6 CODE6 DVDD VSS sg13g2_buf_1
xcode5_buffer d5 CODE5 DVDD VSS sg13g2_buf_1
xcode4_buffer d4 CODE4 DVDD VSS sg13g2_buf_1
xcode3_buffer d3 CODE3 DVDD VSS sg13g2_buf_1
xcode2_buffer d2 CODE2 DVDD VSS sg13g2_buf_1
xcode1_buffer d1 CODE1 DVDD VSS sg13g2_buf_1
xcode0_buffer d0 CODE0 DVDD VSS sg13g2_buf_1

* analog blocks
xbias IBIAS vbp vcn vcm VDD VSS bias
xdac IBIAS d7 d6 d5 d4 d3 d2 d1 d0 dacp dacn VDD VSS dac
* the common-mode loop closes here, outside the drawn core, so the cmfb bench can open it
xcore INP INN dacp dacn capp capn cha chb dem vbp vcn vcm cmfb cmfb VDD VSS erdoc_core
xintegrator capp capn rst VDD VSS integrator
xlatch capp capn stb dout VDD VSS latch

* decision back to the sequencer
xdecision_buffer DEC dout DVDD VSS sg13g2_buf_1

* estimated wiring
xwire_capp capp VSS cparasitic c=20f
xwire_capn capn VSS cparasitic c=20f
xwire_cha cha VSS cparasitic c=10f
xwire_chb chb VSS cparasitic c=10f
xwire_dem dem VSS cparasitic c=10f
xwire_rst rst VSS cparasitic c=10f
xwire_stb stb VSS cparasitic c=10f
xwire_vbp vbp VSS cparasitic c=20f
xwire_vcn vcn VSS cparasitic c=10f
xwire_vcm vcm VSS cparasitic c=10f
xwire_cmfb cmfb VSS cparasitic c=5f
xwire_dout dout VSS cparasitic c=2f
xwire_dacp dacp VSS cparasitic c=10f
xwire_dacn dacn VSS cparasitic c=10f
xwire_d7 d7 VSS cparasitic c=5f
xwire_d6 d6 VSS cparasitic c=5f
xwire_d5 d5 VSS cparasitic c=5f
xwire_d4 d4 VSS cparasitic c=5f
xwire_d3 d3 VSS cparasitic c=5f
xwire_d2 d2 VSS cparasitic c=5f
xwire_d1 d1 VSS cparasitic c=5f
xwire_d0 d0 VSS cparasitic c=5f
.ends erdoc
