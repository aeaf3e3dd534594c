* strobed comparator, pmos-input strongarm with sr latch
.subckt latch INP INN STROBE DOUT VDD VSS

* reset and tail drivers
xmn_strobe strobe_b STROBE VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ; drives the four reset gates
xmp_strobe strobe_b STROBE VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
xmn_delay_a delay_a strobe_b VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 ; slow stage, resets are off before the tail
xmp_delay_a delay_a strobe_b VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1
xmn_delay_b delay_b delay_a VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 ; as xmn_delay_a
xmp_delay_b delay_b delay_a VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1
xmn_delay_c delay_c delay_b VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 ; as xmn_delay_a
xmp_delay_c delay_c delay_b VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1
xmn_tail_drive tail_gate delay_c VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmp_tail_drive tail_gate delay_c VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1

* tail and input pair
* the tail limits the current so the pair works near weak inversion at every corner
xmp_tail tail tail_gate VDD VDD sg13_lv_pmos w=1u l=1u ng=1 ; current limit, high gm/id in the pair
xmp_in_p diff_p INP tail VDD sg13_lv_pmos w=40u l=1u ng=4 ; 40 um2 a device for matching
xmp_in_n diff_n INN tail VDD sg13_lv_pmos w=40u l=1u ng=4 ; as xmp_in_p

* regeneration
xmp_cross_p out_p out_n diff_p VDD sg13_lv_pmos w=8u l=1u ng=2 ; 8 um2, divided by the pair gain
xmp_cross_n out_n out_p diff_n VDD sg13_lv_pmos w=8u l=1u ng=2 ; as xmp_cross_p
xmn_cross_p out_p out_n VSS VSS sg13_lv_nmos w=6u l=1.5u ng=2 ; 9 um2, nmos matches worse
xmn_cross_n out_n out_p VSS VSS sg13_lv_nmos w=6u l=1.5u ng=2 ; as xmn_cross_p

* reset to ground while strobe is low
xmn_reset_dp diff_p strobe_b VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 ; 1 um2, small injection mismatch
xmn_reset_dn diff_n strobe_b VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 ; as xmn_reset_dp
xmn_reset_op out_p strobe_b VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 ; as xmn_reset_dp
xmn_reset_on out_n strobe_b VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 ; as xmn_reset_dp

* output inverters, equal loads on out_p and out_n
xmn_buf_p out_p_b out_p VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 ; 0.5 um2 so the load matches
xmp_buf_p out_p_b out_p VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 ; 1 um2 so the load matches
xmn_buf_n out_n_b out_n VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 ; as xmn_buf_p
xmp_buf_n out_n_b out_n VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 ; as xmp_buf_p

* sr latch, out_n rising sets it (inp above inn)
xmn_nand_q_a q_bot out_n_b VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ; series pair, twice the inverter nmos
xmn_nand_q_b q q_b q_bot VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xmp_nand_q_a q out_n_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xmp_nand_q_b q q_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xmn_nand_qb_a qb_bot out_p_b VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xmn_nand_qb_b q_b q qb_bot VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xmp_nand_qb_a q_b out_p_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xmp_nand_qb_b q_b q VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1

* output inverter
xmn_out DOUT q_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; keeps the external load off the latch
xmp_out DOUT q_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

.ends latch
