* control block: input registers, row decode, read and write phase timing
.subckt control CLK A0 A1 A2 A3 RE WE D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 SE RSEL0
+ RSEL1 RSEL2 RSEL3 RSEL4 RSEL5 RSEL6 RSEL7 RSEL8 RSEL9 RSEL10 RSEL11 RSEL12 RSEL13 RSEL14 RSEL15
+ RSELD WSEL0 WSEL1 WSEL2 WSEL3 WSEL4 WSEL5 WSEL6 WSEL7 WSEL8 WSEL9 WSEL10 WSEL11 WSEL12 WSEL13
+ WSEL14 WSEL15 PRE WB SEN DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11 DL12 DL13 DL14 DL15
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

* row predecode
* A1 and A0 pick a row within a group of four, A3 and A2 pick the group. The phase is gated into
* the group lines alone, so a phase edge moves one group line and four selects, not sixteen.
xpredecode0 row_n0 a0_n a1_n VDD VSS sg13g2_nand2_1
xpredecode1 row_n1 a0_q a1_n VDD VSS sg13g2_nand2_1
xpredecode2 row_n2 a0_n a1_q VDD VSS sg13g2_nand2_1
xpredecode3 row_n3 a0_q a1_q VDD VSS sg13g2_nand2_1

* read phase
* The selects open a buffer after PRE has fallen, so the columns are clear before RWL rises at every
* corner. PRE falls in read cycles alone and is back high well before every rising edge, so no delay
* chain runs on the clock. The read phase closes at read_done or when the read clock falls with CLK.
* The read clock is high only in read cycles, so it also takes the place of rd in the group gates.
xread_clock_bar read_clock_n read_clock VDD VSS sg13g2_inv_1
xpre_delay pre_delayed PRE VDD VSS sg13g2_buf_1
xread_phase read_phase pre_delayed read_clock_n read_done VDD VSS sg13g2_nor3_2

* read groups
* The group lines are decoded from the address flops ahead of the phase (0.2 ns at 0.9 V), so the
* phase meets a nand2. With rd and the addresses in a nand4 the four-high stack took 0.41 ns there.
* PRE still reaches 10% of VDD 0.24 ns ahead of RSEL at ff_hot.
xgroup0 group0 a2_q a3_q VDD VSS sg13g2_nor2_1
xgroup1 group1 a2_n a3_q VDD VSS sg13g2_nor2_1
xgroup2 group2 a2_q a3_n VDD VSS sg13g2_nor2_1
xgroup3 group3 a2_n a3_n VDD VSS sg13g2_nor2_1
xread_group0 read_group_n0 read_phase group0 VDD VSS sg13g2_nand2_1
xread_group1 read_group_n1 read_phase group1 VDD VSS sg13g2_nand2_1
xread_group2 read_group_n2 read_phase group2 VDD VSS sg13g2_nand2_1
xread_group3 read_group_n3 read_phase group3 VDD VSS sg13g2_nand2_1
xread_dummy read_dummy_n read_phase tie_high VDD VSS sg13g2_nand2_1

* read end
* RWL falls a fixed delay after SE has passed the sense gate, once the amplifier has decided. The
* latch is set by the delayed SE and cleared while CLK is low, so RSEL cannot rise again in the same
* cycle, and CLK's fall still ends the read phase when no SE comes.
xread_end_delay0 read_end_delay1 sense_gated VDD VSS sg13g2_dlygate4sd3_1
xread_end_delay1 read_end_delay2 read_end_delay1 VDD VSS sg13g2_dlygate4sd3_1
xread_end_delay2 sense_late read_end_delay2 VDD VSS sg13g2_dlygate4sd1_1
xread_done read_done clock_bar read_done_n VDD VSS sg13g2_nor2_1
xread_done_bar read_done_n sense_late read_done VDD VSS sg13g2_nor2_1

* read selects, nor2 to one RWL driver each
xrsel0 RSEL0 row_n0 read_group_n0 VDD VSS sg13g2_nor2_1
xrsel1 RSEL1 row_n1 read_group_n0 VDD VSS sg13g2_nor2_1
xrsel2 RSEL2 row_n2 read_group_n0 VDD VSS sg13g2_nor2_1
xrsel3 RSEL3 row_n3 read_group_n0 VDD VSS sg13g2_nor2_1
xrsel4 RSEL4 row_n0 read_group_n1 VDD VSS sg13g2_nor2_1
xrsel5 RSEL5 row_n1 read_group_n1 VDD VSS sg13g2_nor2_1
xrsel6 RSEL6 row_n2 read_group_n1 VDD VSS sg13g2_nor2_1
xrsel7 RSEL7 row_n3 read_group_n1 VDD VSS sg13g2_nor2_1
xrsel8 RSEL8 row_n0 read_group_n2 VDD VSS sg13g2_nor2_1
xrsel9 RSEL9 row_n1 read_group_n2 VDD VSS sg13g2_nor2_1
xrsel10 RSEL10 row_n2 read_group_n2 VDD VSS sg13g2_nor2_1
xrsel11 RSEL11 row_n3 read_group_n2 VDD VSS sg13g2_nor2_1
xrsel12 RSEL12 row_n0 read_group_n3 VDD VSS sg13g2_nor2_1
xrsel13 RSEL13 row_n1 read_group_n3 VDD VSS sg13g2_nor2_1
xrsel14 RSEL14 row_n2 read_group_n3 VDD VSS sg13g2_nor2_1
xrsel15 RSEL15 row_n3 read_group_n3 VDD VSS sg13g2_nor2_1
xrsel_dummy RSELD tie_low read_dummy_n VDD VSS sg13g2_nor2_1

* write window
* The window opens once CLK has fallen and the read phase has ended, so WSEL rises after RSEL is low
* and RWL on its way down. It closes on a timer that starts at the CLK fall.
xwrite_start_invert read_phase_n read_phase VDD VSS sg13g2_inv_1
xwrite_start write_start_n clock_bar read_phase_n VDD VSS sg13g2_nand2_1
xwrite_window write_phase write_start_n write_end VDD VSS sg13g2_nor2_1

* window end timer
* The rppd charges the MIM from the CLK fall, and the NMOS empties it from the window's close to the
* next CLK fall, so every window starts from 0 V, whatever the duty cycle or a clock stop before it.
* 180 um of rppd and a 4 x 4 um MIM give a window of 4.0 ns at tt. The length is set between two
* limits: a shorter RC narrows the window below 3 ns at ff_cold (fast gates, bcs passives), and a
* longer one returns PRE too late for the next read at ss_hot.
* The sense inverter is long and PMOS-heavy. Its threshold, near VDD - |VTP|, rises at the fast corners
* and takes up part of the RC spread, and its small devices draw little current on the slow edge.
xwrite_timer_r clock_bar write_timer VSS rppd w=0.5u l=180u
xwrite_timer_c write_timer VSS cap_cmim w=4u l=4u
xwrite_timer_reset write_timer timer_reset VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xtimer_reset timer_reset clock_bar write_start_n VDD VSS sg13g2_nor2b_1
xwrite_sense_p write_end_n write_timer VDD VDD sg13_lv_pmos w=1.5u l=0.5u
xwrite_sense_n write_end_n write_timer VSS VSS sg13_lv_nmos w=0.15u l=1u
xwrite_end write_end write_end_n VDD VSS sg13g2_inv_1

* write selects, nor2 to one WWL driver each
xwrite_group0 write_group_n0 write_phase act a2_n a3_n VDD VSS sg13g2_nand4_1
xwrite_group1 write_group_n1 write_phase act a2_q a3_n VDD VSS sg13g2_nand4_1
xwrite_group2 write_group_n2 write_phase act a2_n a3_q VDD VSS sg13g2_nand4_1
xwrite_group3 write_group_n3 write_phase act a2_q a3_q VDD VSS sg13g2_nand4_1
xwsel0 WSEL0 row_n0 write_group_n0 VDD VSS sg13g2_nor2_1
xwsel1 WSEL1 row_n1 write_group_n0 VDD VSS sg13g2_nor2_1
xwsel2 WSEL2 row_n2 write_group_n0 VDD VSS sg13g2_nor2_1
xwsel3 WSEL3 row_n3 write_group_n0 VDD VSS sg13g2_nor2_1
xwsel4 WSEL4 row_n0 write_group_n1 VDD VSS sg13g2_nor2_1
xwsel5 WSEL5 row_n1 write_group_n1 VDD VSS sg13g2_nor2_1
xwsel6 WSEL6 row_n2 write_group_n1 VDD VSS sg13g2_nor2_1
xwsel7 WSEL7 row_n3 write_group_n1 VDD VSS sg13g2_nor2_1
xwsel8 WSEL8 row_n0 write_group_n2 VDD VSS sg13g2_nor2_1
xwsel9 WSEL9 row_n1 write_group_n2 VDD VSS sg13g2_nor2_1
xwsel10 WSEL10 row_n2 write_group_n2 VDD VSS sg13g2_nor2_1
xwsel11 WSEL11 row_n3 write_group_n2 VDD VSS sg13g2_nor2_1
xwsel12 WSEL12 row_n0 write_group_n3 VDD VSS sg13g2_nor2_1
xwsel13 WSEL13 row_n1 write_group_n3 VDD VSS sg13g2_nor2_1
xwsel14 WSEL14 row_n2 write_group_n3 VDD VSS sg13g2_nor2_1
xwsel15 WSEL15 row_n3 write_group_n3 VDD VSS sg13g2_nor2_1

* predischarge return
* PRE returns three dlygate4sd3 and a dlygate4sd1 after the window, once WWL is low.
* The WWL driver's fall barely speeds up with VDD, so the chain is sized at ff and 1.32 V. The sd3
* delay grows 1.7 times from ff_hot to ss_hot, close to the WWL fall, where the sd1's grows 2.3 times.
xlatch_end_delay1 latch_end_delay2 write_end VDD VSS sg13g2_dlygate4sd3_1
xlatch_end_delay2 latch_end_delay3 latch_end_delay2 VDD VSS sg13g2_dlygate4sd3_1
xlatch_end_delay3 latch_end latch_end_delay3 VDD VSS sg13g2_dlygate4sd3_1
xrelease_end_delay release_end latch_end VDD VSS sg13g2_dlygate4sd1_1

* predischarge
* PRE is released at the rising edge and stays low until WWL is low. It must be back above 90% of VDD
* for at least 1 ns before the next read's release, because each predischarge NMOS needs 0.7 ns to
* clear 40 fF from VDD to 10 mV.
* The read clock releases PRE four gates after the rising edge, from RE and not WE latched while CLK
* is low. Through the flops PRE fell 0.4 ns later at 0.9 V whenever the cycle before was not a read,
* and SE must be placed for that slowest read. pre_enable holds PRE low from the timer's reset in the
* high phase until the delayed window end.
xread_request read_request WE RE VDD VSS sg13g2_nor2b_1
xread_clock read_clock CLK read_request VDD VSS sg13g2_lgcp_1
xpre_gate pre_enable re_n we_q release_end VDD VSS sg13g2_nor3_2
xpre_merge pre_source read_clock pre_enable VDD VSS sg13g2_nor2_1
* buf_4 for the 80 fF of sixteen columns' PRE, an inv_4 output stage behind a small inverter
xpre_drive PRE pre_source VDD VSS sg13g2_buf_4

* column controls, buf_4 for the 100 fF of WB and 125 fF of SEN of sixteen columns
xwriteback WB rd VDD VSS sg13g2_buf_4
xsense_gate sense_gated SE rd VDD VSS sg13g2_and2_1
xsense_drive SEN sense_gated VDD VSS sg13g2_buf_4
.ends control
