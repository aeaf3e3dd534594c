erdoc bias tail: current that VBP sets in a copy of the preamplifier tail, bias block alone

* the block has its own supply, so its current reads apart from the loads
vdd vdd 0 {vdd}
vdd_bias vdd_bias 0 {vdd}

* bench reference, switched on at 1 us with a 1 ns edge
iref vdd ibias pwl(0 0 1u 0 1.001u 2u)
rref vdd ibias 100meg

xbias ibias vbp vcn vcm vdd_bias 0 bias

* preamplifier tail, its drain held where the input pair's sources sit
xpre_tail pre_tail vbp vdd vdd sg13_lv_pmos w=135.6u l=2u ng=12
vpre_tail vdd pre_tail 0.55

* transconductor tail
xgm_tail gm_tail vbp vdd vdd sg13_lv_pmos w=17.6u l=2u ng=4
vgm_tail vdd gm_tail 0.55

* cmfb tails and pairs, with the sense gates at the 0.4 V of the capacitors
vcap cap 0 0.4
xcm_tailp cmtp vbp vdd vdd sg13_lv_pmos w=4.4u l=2u ng=1
xcm_tailn cmtn vbp vdd vdd sg13_lv_pmos w=4.4u l=2u ng=1
xcm_sensep dump cap cmtp cmtp sg13_lv_pmos w=6u l=1u ng=1
xcm_refp cmo vcm cmtp cmtp sg13_lv_pmos w=6u l=1u ng=1
xcm_sensen dump cap cmtn cmtn sg13_lv_pmos w=6u l=1u ng=1
xcm_refn cmo vcm cmtn cmtn sg13_lv_pmos w=6u l=1u ng=1
xcm_cmo cmo cmo 0 0 sg13_lv_nmos w=6u l=3u ng=1
xcm_dump dump dump 0 0 sg13_lv_nmos w=6u l=3u ng=1

* cascoded sinks of the transconductor, outputs on the capacitors
xcasp cap vcn sinkp 0 sg13_lv_nmos w=8u l=0.5u ng=2
xsinkp sinkp cmo 0 0 sg13_lv_nmos w=12u l=3u ng=2
xcasn cap vcn sinkn 0 sg13_lv_nmos w=8u l=0.5u ng=2
xsinkn sinkn cmo 0 0 sg13_lv_nmos w=12u l=3u ng=2

* a transient, because a failed operating point falls back to one silently
.control
tran 20n 40u
meas tran pre_tail_current avg i(vpre_tail) from=35u to=40u
meas tran bias_current avg i(vdd_bias) from=35u to=40u
meas tran ibias_v avg v(ibias) from=35u to=40u
meas tran vbp_v avg v(vbp) from=35u to=40u
meas tran vcn_v avg v(vcn) from=35u to=40u
meas tran vcm_v avg v(vcm) from=35u to=40u
meas tran sink_v avg v(sinkp) from=35u to=40u
let pre_tail_ua = -pre_tail_current*1e6
let bias_idd_ua = -bias_current*1e6
let vdd_minus_vbp = v(vdd)[0] - vbp_v
print pre_tail_ua bias_idd_ua ibias_v vdd_minus_vbp vcn_v vcm_v sink_v
.endc
.end
