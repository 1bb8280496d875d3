* control block: input registers, row decode, read and write phase timing
.subckt control CLK A0 A1 A2 A3 RE WE D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 SE RSEL0
+ RSEL1 RSEL2 RSEL3 RSEL4 RSEL5 RSEL6 RSEL7 RSEL8 RSEL9 RSEL10 RSEL11 RSEL12 RSEL13 RSEL14 RSEL15
+ RSELD WSEL0 WSEL1 WSEL2 WSEL3 WSEL4 WSEL5 WSEL6 WSEL7 WSEL8 WSEL9 WSEL10 WSEL11 WSEL12 WSEL13
+ WSEL14 WSEL15 PRE WB SEN WLE DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11 DL12 DL13 DL14 DL15
+ VDD VSS

* tie-offs
xtie_high tie_high VDD VSS sg13g2_tiehi
xtie_low tie_low VDD VSS sg13g2_tielo

* clock buffers, buf_2 for six and for sixteen flop clock pins
* The data registers are clocked in write cycles only, so DL keeps the last written word through
* reads and the sixteen flops draw no clock power there. The gate latches the WE pin while CLK is low.
xclock_addr clock_addr CLK VDD VSS sg13g2_buf_2
xclock_gate clock_data_gated CLK WE VDD VSS sg13g2_lgcp_1
xclock_data clock_data clock_data_gated VDD VSS sg13g2_buf_2
xclock_bar clock_bar clock_addr VDD VSS sg13g2_inv_1

* address and command registers
* Q and Q_N both feed the decode, so every select path is one gate behind clock-to-Q.
xreg_a0 a0_q a0_n clock_addr A0 tie_high VDD VSS sg13g2_dfrbp_1
xreg_a1 a1_q a1_n clock_addr A1 tie_high VDD VSS sg13g2_dfrbp_1
xreg_a2 a2_q a2_n clock_addr A2 tie_high VDD VSS sg13g2_dfrbp_1
xreg_a3 a3_q a3_n clock_addr A3 tie_high VDD VSS sg13g2_dfrbp_1
xreg_re re_q re_n clock_addr RE tie_high VDD VSS sg13g2_dfrbp_1
xreg_we we_q we_n clock_addr WE tie_high VDD VSS sg13g2_dfrbp_1

* data registers, each Q drives one write driver
xreg_d0 DL0 clock_data D0 tie_high VDD VSS sg13g2_dfrbpq_1
xreg_d1 DL1 clock_data D1 tie_high VDD VSS sg13g2_dfrbpq_1
xreg_d2 DL2 clock_data D2 tie_high VDD VSS sg13g2_dfrbpq_1
xreg_d3 DL3 clock_data D3 tie_high VDD VSS sg13g2_dfrbpq_1
xreg_d4 DL4 clock_data D4 tie_high VDD VSS sg13g2_dfrbpq_1
xreg_d5 DL5 clock_data D5 tie_high VDD VSS sg13g2_dfrbpq_1
xreg_d6 DL6 clock_data D6 tie_high VDD VSS sg13g2_dfrbpq_1
xreg_d7 DL7 clock_data D7 tie_high VDD VSS sg13g2_dfrbpq_1
xreg_d8 DL8 clock_data D8 tie_high VDD VSS sg13g2_dfrbpq_1
xreg_d9 DL9 clock_data D9 tie_high VDD VSS sg13g2_dfrbpq_1
xreg_d10 DL10 clock_data D10 tie_high VDD VSS sg13g2_dfrbpq_1
xreg_d11 DL11 clock_data D11 tie_high VDD VSS sg13g2_dfrbpq_1
xreg_d12 DL12 clock_data D12 tie_high VDD VSS sg13g2_dfrbpq_1
xreg_d13 DL13 clock_data D13 tie_high VDD VSS sg13g2_dfrbpq_1
xreg_d14 DL14 clock_data D14 tie_high VDD VSS sg13g2_dfrbpq_1
xreg_d15 DL15 clock_data D15 tie_high VDD VSS sg13g2_dfrbpq_1

* command decode
xread rd re_n we_q VDD VSS sg13g2_nor2_2
xactive act re_n we_n VDD VSS sg13g2_nand2_1

* row decode, active low
xdecode0 dec_n0 a0_n a1_n a2_n a3_n VDD VSS sg13g2_nand4_1
xdecode1 dec_n1 a0_q a1_n a2_n a3_n VDD VSS sg13g2_nand4_1
xdecode2 dec_n2 a0_n a1_q a2_n a3_n VDD VSS sg13g2_nand4_1
xdecode3 dec_n3 a0_q a1_q a2_n a3_n VDD VSS sg13g2_nand4_1
xdecode4 dec_n4 a0_n a1_n a2_q a3_n VDD VSS sg13g2_nand4_1
xdecode5 dec_n5 a0_q a1_n a2_q a3_n VDD VSS sg13g2_nand4_1
xdecode6 dec_n6 a0_n a1_q a2_q a3_n VDD VSS sg13g2_nand4_1
xdecode7 dec_n7 a0_q a1_q a2_q a3_n VDD VSS sg13g2_nand4_1
xdecode8 dec_n8 a0_n a1_n a2_n a3_q VDD VSS sg13g2_nand4_1
xdecode9 dec_n9 a0_q a1_n a2_n a3_q VDD VSS sg13g2_nand4_1
xdecode10 dec_n10 a0_n a1_q a2_n a3_q VDD VSS sg13g2_nand4_1
xdecode11 dec_n11 a0_q a1_q a2_n a3_q VDD VSS sg13g2_nand4_1
xdecode12 dec_n12 a0_n a1_n a2_q a3_q VDD VSS sg13g2_nand4_1
xdecode13 dec_n13 a0_q a1_n a2_q a3_q VDD VSS sg13g2_nand4_1
xdecode14 dec_n14 a0_n a1_q a2_q a3_q VDD VSS sg13g2_nand4_1
xdecode15 dec_n15 a0_q a1_q a2_q a3_q VDD VSS sg13g2_nand4_1

* read clock
* CLKD trails clock-to-Q plus one gate, so rd and the decode are settled before it opens the selects.
xclock_delay0 clock_delay1 clock_addr VDD VSS sg13g2_dlygate4sd1_1
xclock_delay1 clock_delay2 clock_delay1 VDD VSS sg13g2_dlygate4sd1_1
xclock_delay2 clock_delay3 clock_delay2 VDD VSS sg13g2_dlygate4sd1_1
xclock_delay3 clock_delay4 clock_delay3 VDD VSS sg13g2_dlygate4sd1_1
xclock_delay4 clock_delay5 clock_delay4 VDD VSS sg13g2_buf_1
xclock_delay5 clock_delayed clock_delay5 VDD VSS sg13g2_buf_1
xread_gate read_clock_n rd clock_delayed VDD VSS sg13g2_nand2_2

* read selects, nor2 to one RWL driver each
xrsel0 RSEL0 dec_n0 read_clock_n VDD VSS sg13g2_nor2_1
xrsel1 RSEL1 dec_n1 read_clock_n VDD VSS sg13g2_nor2_1
xrsel2 RSEL2 dec_n2 read_clock_n VDD VSS sg13g2_nor2_1
xrsel3 RSEL3 dec_n3 read_clock_n VDD VSS sg13g2_nor2_1
xrsel4 RSEL4 dec_n4 read_clock_n VDD VSS sg13g2_nor2_1
xrsel5 RSEL5 dec_n5 read_clock_n VDD VSS sg13g2_nor2_1
xrsel6 RSEL6 dec_n6 read_clock_n VDD VSS sg13g2_nor2_1
xrsel7 RSEL7 dec_n7 read_clock_n VDD VSS sg13g2_nor2_1
xrsel8 RSEL8 dec_n8 read_clock_n VDD VSS sg13g2_nor2_1
xrsel9 RSEL9 dec_n9 read_clock_n VDD VSS sg13g2_nor2_1
xrsel10 RSEL10 dec_n10 read_clock_n VDD VSS sg13g2_nor2_1
xrsel11 RSEL11 dec_n11 read_clock_n VDD VSS sg13g2_nor2_1
xrsel12 RSEL12 dec_n12 read_clock_n VDD VSS sg13g2_nor2_1
xrsel13 RSEL13 dec_n13 read_clock_n VDD VSS sg13g2_nor2_1
xrsel14 RSEL14 dec_n14 read_clock_n VDD VSS sg13g2_nor2_1
xrsel15 RSEL15 dec_n15 read_clock_n VDD VSS sg13g2_nor2_1
xrsel_dummy RSELD tie_low read_clock_n VDD VSS sg13g2_nor2_1

* write window
* The start follows the CLK fall through three dlygate4sd3, which track the RWL fall over the corners.
* The end is an RC delay from the start (40 kOhm rppd and 190 fF MIM, 4.0 ns to the buffer's
* threshold at tt). It replaces twelve dlygate4sd3, whose chain kept the macro's transient in
* short steps for 5 ns after each clock edge. rppd and MIM move by 10% each at the wcs and bcs
* corners, so the width spans 3.5 ns (ff_hot) to 5.2 ns (ss_cold).
xwrite_start_delay0 write_start_delay1 clock_bar VDD VSS sg13g2_dlygate4sd3_1
xwrite_start_delay1 write_start_delay2 write_start_delay1 VDD VSS sg13g2_dlygate4sd3_1
xwrite_start_delay2 write_start write_start_delay2 VDD VSS sg13g2_dlygate4sd3_1
xwrite_end_r write_start write_end_rc VSS rppd w=0.5u l=77u
xwrite_end_c write_end_rc VSS cap_cmim w=11.3u l=11.3u
xwrite_end_buffer write_end write_end_rc VDD VSS sg13g2_buf_1
xwrite_window write_phase write_end write_start VDD VSS sg13g2_nor2b_1
xwrite_gate write_clock_n act write_phase VDD VSS sg13g2_nand2_2

* write selects, nor2 to one WWL driver each
xwsel0 WSEL0 dec_n0 write_clock_n VDD VSS sg13g2_nor2_1
xwsel1 WSEL1 dec_n1 write_clock_n VDD VSS sg13g2_nor2_1
xwsel2 WSEL2 dec_n2 write_clock_n VDD VSS sg13g2_nor2_1
xwsel3 WSEL3 dec_n3 write_clock_n VDD VSS sg13g2_nor2_1
xwsel4 WSEL4 dec_n4 write_clock_n VDD VSS sg13g2_nor2_1
xwsel5 WSEL5 dec_n5 write_clock_n VDD VSS sg13g2_nor2_1
xwsel6 WSEL6 dec_n6 write_clock_n VDD VSS sg13g2_nor2_1
xwsel7 WSEL7 dec_n7 write_clock_n VDD VSS sg13g2_nor2_1
xwsel8 WSEL8 dec_n8 write_clock_n VDD VSS sg13g2_nor2_1
xwsel9 WSEL9 dec_n9 write_clock_n VDD VSS sg13g2_nor2_1
xwsel10 WSEL10 dec_n10 write_clock_n VDD VSS sg13g2_nor2_1
xwsel11 WSEL11 dec_n11 write_clock_n VDD VSS sg13g2_nor2_1
xwsel12 WSEL12 dec_n12 write_clock_n VDD VSS sg13g2_nor2_1
xwsel13 WSEL13 dec_n13 write_clock_n VDD VSS sg13g2_nor2_1
xwsel14 WSEL14 dec_n14 write_clock_n VDD VSS sg13g2_nor2_1
xwsel15 WSEL15 dec_n15 write_clock_n VDD VSS sg13g2_nor2_1

* write latch enable, own gate so WLE opens ahead of WSEL
* WLE closes about 1 ns after the window, once WWL is low, so the latch's closing edge never
* meets an open row.
xlatch_end_delay0 latch_end_delay1 write_end_late VDD VSS sg13g2_dlygate4sd3_1
xlatch_end_delay1 latch_end latch_end_delay1 VDD VSS sg13g2_dlygate4sd3_1
xlatch_window latch_phase latch_end write_start VDD VSS sg13g2_nor2b_1
xenable_gate enable_n act latch_phase VDD VSS sg13g2_nand2_2
xenable_drive WLE enable_n VDD VSS sg13g2_inv_8

* predischarge
* REL is taken from a later copy of the window end, so PRE stays low until the WWL has fallen.
xwrite_end_late_delay0 write_end_late_delay1 write_end VDD VSS sg13g2_dlygate4sd1_1
xwrite_end_late_delay1 write_end_late write_end_late_delay1 VDD VSS sg13g2_dlygate4sd1_1
xrelease release_n clock_addr write_end_late VDD VSS sg13g2_nor2b_1
* PRE is decoded straight from the flops, one gate shorter than rd, to clear the columns before RSEL.
* Two nor3_2 and inv_8 pairs in parallel act as one nor3_4 and inv_16 for the 80 fF.
xpre_gate0 pre_enable re_n we_q release_n VDD VSS sg13g2_nor3_2
xpre_gate1 pre_enable re_n we_q release_n VDD VSS sg13g2_nor3_2
xpre_drive0 PRE pre_enable VDD VSS sg13g2_inv_8
xpre_drive1 PRE pre_enable VDD VSS sg13g2_inv_8

* column controls, buf_4 for 60 to 80 fF
xwriteback WB rd VDD VSS sg13g2_buf_4
xsense_gate sense_gated SE rd VDD VSS sg13g2_and2_1
xsense_drive SEN sense_gated VDD VSS sg13g2_buf_4
.ends control
