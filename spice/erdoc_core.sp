* erdoc_core: input and threshold choppers, preamplifier, transconductor and demodulator

.include chopper_in.sp
.include chopper_aux.sp
.include preamp.sp
.include gm.sp
.include demod.sp

.subckt erdoc_core INP INN DACP DACN CAPP CAPN CHA CHB DEM VBP VCN VCM CMO SG VDD VSS
xchopper INP INN chopp chopn CHA CHB VDD VSS chopper_in
xchopper_aux DACP DACN auxp auxn CHA CHB VDD VSS chopper_aux
xpreamp chopp chopn auxp auxn prep pren VBP VDD VSS preamp
xgm prep pren gmp gmn CAPP CAPN CMO SG VBP VCN VCM VDD VSS gm
xdemod gmp gmn CAPP CAPN DEM VDD VSS demod
.ends erdoc_core
