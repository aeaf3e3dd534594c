* erdoc_core: input chopper, preamplifier, transconductor and demodulator

.subckt erdoc_core INP INN CAPP CAPN CHA CHB DEM VBP VCN VCM VDD VSS
xchopper INP INN chopp chopn CHA CHB VDD VSS chopper_in
xpreamp chopp chopn prep pren VBP VDD VSS preamp
xgm prep pren gmp gmn CAPP CAPN cmfb cmfb VBP VCN VCM VDD VSS gm
xdemod gmp gmn CAPP CAPN DEM VDD VSS demod

* estimated wiring
xwire_chopp chopp VSS cparasitic c=10f
xwire_chopn chopn VSS cparasitic c=10f
xwire_prep prep VSS cparasitic c=8f
xwire_pren pren VSS cparasitic c=8f
xwire_gmp gmp VSS cparasitic c=5f
xwire_gmn gmn VSS cparasitic c=5f
xwire_cmfb cmfb VSS cparasitic c=5f
.ends erdoc_core
