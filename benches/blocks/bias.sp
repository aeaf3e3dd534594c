erdoc bias block: bias voltages and supply current, loaded by the signal chain

.include chain.sp

* a transient, because a failed operating point falls back to one silently
.control
tran 10n 20u
meas tran vbp_v find v(vbp) at=19u
meas tran vcn_v find v(vcn) at=19u
meas tran vcm_v find v(vcm) at=19u
meas tran ibias_v find v(ibias) at=19u
meas tran capacitor_cm_v find v(capp) at=19u
meas tran supply_current avg i(vdd) from=18u to=19u
let idd_ua = -supply_current*1e6
print vbp_v vcn_v vcm_v ibias_v capacitor_cm_v idd_ua
.endc
.end
