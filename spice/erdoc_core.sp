* erdoc_core: input chopper, preamplifier, transconductor and demodulator

.include chopper_in.sp
.include preamp.sp
.include gm.sp
.include demod.sp

.subckt erdoc_core INP INN CAPP CAPN CHA CHB DEM VBP VCN VCM CMO SG VDD VSS
xchopper INP INN chopp chopn CHA CHB VDD VSS chopper_in
xpreamp chopp chopn prep pren VBP VDD VSS preamp
xgm prep pren gmp gmn CAPP CAPN CMO SG VBP VCN VCM VDD VSS gm
xdemod gmp gmn CAPP CAPN DEM VDD VSS demod
.ends erdoc_core
