erdoc idd: average analog supply current over two whole periods after two periods of settling

.include common/rig.sp

vinp inp_source 0 dc {vcm+0.5m}
rinp inp_source inp 1k
vinn inn_source 0 dc {vcm-0.5m}
rinn inn_source inn 1k

.control
tran 10n 30u 0 40n
meas tran from_time when v(strobe)=0.5 rise=2
meas tran to_time when v(strobe)=0.5 rise=4
meas tran analog_current avg i(vdd) from=from_time to=to_time
meas tran digital_current avg i(vdvdd) from=from_time to=to_time
let idd_ua = -analog_current*1e6
let dvdd_ua = -digital_current*1e6
print idd_ua dvdd_ua
.endc
.end
