* erdoc: analog core, integrator, latch, bias and the standard-cell drivers from the sequencer

.include erdoc_core.sp

.subckt erdoc INP INN IBIAS CHOP DEMOD INTRST STROBE DEC VDD VSS DVDD

* drivers on the digital supply
xphases CHOP cha chb DVDD VSS phases
xdemod_buffer dem DEMOD DVDD VSS sg13g2_buf_2
xreset_buffer rst INTRST DVDD VSS sg13g2_buf_2
xstrobe_buffer stb STROBE DVDD VSS sg13g2_buf_4

* analog blocks
xbias IBIAS vbp vcn vcm VDD VSS bias
* the common-mode loop closes here, outside the drawn core, so the cmfb bench can open it
xcore INP INN capp capn cha chb dem vbp vcn vcm cmfb cmfb VDD VSS erdoc_core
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
.ends erdoc
