* break-before-make drive for the input chopper phases

.subckt phases CHOP CHA CHB DVDD VSS

* fast and delayed copies of chop for each side
xinvfast chopn CHOP DVDD VSS sg13g2_inv_1
xdly1 chop_d1 CHOP DVDD VSS sg13g2_dlygate4sd3_1
xdly2 chop_d2 chop_d1 DVDD VSS sg13g2_dlygate4sd3_1
xdly3 chopd chop_d2 DVDD VSS sg13g2_dlygate4sd3_1
xinvslow chopdn chopd DVDD VSS sg13g2_inv_1

* each phase falls on the fast copy and rises only after the slow one, so
* the gap is the chain delay: about 1.0 ns at ff_hot and 1.4 ns at ss_cold
* with three long-channel gates, where two would leave 0.73 ns at ff_hot.
* the chain is open loop because a cross-coupled version of the same gates
* left the operating point unsolved at ss_cold.
xnora cha_n CHOP chopd DVDD VSS sg13g2_nor2_1
xnorb chb_n chopn chopdn DVDD VSS sg13g2_nor2_1

* output drivers, 30 fF of switch gates and inverters each
xbufa CHA cha_n DVDD VSS sg13g2_buf_4
xbufb CHB chb_n DVDD VSS sg13g2_buf_4

.ends phases
