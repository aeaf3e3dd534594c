* strobed comparator, pmos-input strongarm with sr latch
.subckt latch INP INN STROBE DOUT VDD VSS

* strobe drivers
xmn_strobe strobe_b STROBE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; drives the four reset gates
xmp_strobe strobe_b STROBE VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xmn_delay strobe_d strobe_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmp_delay strobe_d strobe_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmn_tail_drive tail_gate strobe_d VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmp_tail_drive tail_gate strobe_d VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1

* tail and input pair
* the tail turns on two gate delays after the resets release, so reset mismatch adds no offset
xmp_tail tail tail_gate VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 ; wide so the pair keeps headroom at 0.55 V input and 1.14 V
xmp_in_p diff_p INP tail VDD sg13_lv_pmos w=10u l=1u ng=2 ; 10 um2 a device, pair sigma near 1 mV
xmp_in_n diff_n INN tail VDD sg13_lv_pmos w=10u l=1u ng=2 ; as xmp_in_p

* regeneration
xmp_cross_p out_p out_n diff_p VDD sg13_lv_pmos w=4u l=1u ng=1 ; 4 um2, its offset is partly divided by the pair gain
xmp_cross_n out_n out_p diff_n VDD sg13_lv_pmos w=4u l=1u ng=1 ; as xmp_cross_p
xmn_cross_p out_p out_n VSS VSS sg13_lv_nmos w=4u l=1.5u ng=1 ; 6 um2 because nmos matching is poorer
xmn_cross_n out_n out_p VSS VSS sg13_lv_nmos w=4u l=1.5u ng=1 ; as xmn_cross_p

* reset to ground while strobe is low
xmn_reset_dp diff_p strobe_b VSS VSS sg13_lv_nmos w=0.6u l=0.3u ng=1 ; clears the pair drains, no memory between decisions
xmn_reset_dn diff_n strobe_b VSS VSS sg13_lv_nmos w=0.6u l=0.3u ng=1
xmn_reset_op out_p strobe_b VSS VSS sg13_lv_nmos w=0.6u l=0.3u ng=1
xmn_reset_on out_n strobe_b VSS VSS sg13_lv_nmos w=0.6u l=0.3u ng=1

* output buffers
xmn_buf_p out_p_b out_p VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; fixed load on out_p whatever the latch holds
xmp_buf_p out_p_b out_p VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmn_buf_n out_n_b out_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; as xmn_buf_p
xmp_buf_n out_n_b out_n VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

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

* wire loads
xwire_diff_p diff_p VSS cparasitic c=1f
xwire_diff_n diff_n VSS cparasitic c=1f
xwire_out_p out_p VSS cparasitic c=1f
xwire_out_n out_n VSS cparasitic c=1f
xwire_dout DOUT VSS cparasitic c=2f
.ends latch
