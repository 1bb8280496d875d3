Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. Each finding below names its failing case, how serious it was, what changed, and the bench or run that covers it now. A later review of the plan added WB1, a review of the first circuit as built added CR1 to CR11, a review of the drawn column added the DC rows, and a review of the periphery sized to its margin added RV2.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - DR1
     - VDUM as an absolute voltage does not follow the stored '1', which moves with VDD. At 0.9 V every '1' would read as '0'.
     - stretch row fails, differential at 1.08 V at risk
     - VDUM comes from eight taps of a kit-resistor (rhigh) ladder on the bench's copy of VDD (benches/vdum_ladder.spice), so a held code follows the supply. CR3 widened its span.
     - pattern_low_voltage (stretch), differential at the 1.08 V corners
   * - DR2
     - A trim taken at 1.2 V leaves too little '1' margin at fs_hot and ss_cold.
     - differential at risk
     - Each process gets its own code at 27 C and its own corner supply. MS is 0.12 um2 and MR 0.15 um2, not minimum. The trim search (trim/trim_search.tcl) reruns in CI and is compared with the committed table.
     - trim_table row at every corner, at 27 C; differential
   * - DR3
     - SE at a fixed time after CLK senses too early where RWL is slow, and SE fired in write and idle cycles.
     - pattern at the 1.08 V corners at risk
     - Every bench places SE 5.0 ns after its own RWL 50% point, measured in a pre-run of the same netlist in the same ngspice run. The control block gates SE with the registered RE and not WE.
     - pattern (odd rows are written with RE and WE both high), access, differential, control_selects
   * - DR4
     - WBL switching while RBL develops can couple into RBL once drawn.
     - risk after layout
     - The write driver latches its data and opens only in the write phase (WLE), so WBL moves only while RWL is low. In the drawn column RBL and WBL run on Metal2 with a VSS lane between them (layout/column.tcl).
     - differential on the extracted column, whose reads follow writes of the opposite value in the second column
   * - DR5
     - Latches without a defined start, an access measure with no crossing, and a retention figure with no value when the first point fails.
     - blocks read_access, retention miscounted
     - Benches start with idle cycles and a conditioning read. A read is correct when Q is within 10% of its rail at a strobe 9.5 ns after the clock edge, before the write phase. Access is measured only where Q changes. Retention is 0 when the first point fails, and the bench prints whether the sweep ended without a failure.
     - tests/measure.test (known answers, both orders, missing and garbled inputs)
   * - DR6
     - Refresh starved by reads, and a stalled write lost.
     - blocks retention in use
     - rtl/refresh_controller.sv arbitrates a refresh against reads and writes alike with a wait of at most three cycles, counts a client access to the due row as its refresh, and has read_ready, write_ready and a one-entry holding register for a write.
     - refresh_bench: read-only and write-only bursts of 30 us, back-to-back writes to the due row, every row's time since its last refresh, read or write checked against the model's retention, against 1000 cycles and against the worst wait at the interval, every write matched on its way to the macro; the planted fault tests/faults/refresh_counter_skips_last_row.patch
   * - DR7
     - The model's access added delays that the row does not measure.
     - blocks model_agreement
     - The model's access is (SE - RWL 50%) plus the sense time of the value read, from a simulation of the sense amplifier with the write driver on Q and the extracted bit-line wire at the column's RBL and RBLD levels. The bit-line difference at SE decides the bit, with X inside the amplifier's decision band measured in the column (DC2), and nothing else. RWL delay stays in the CLK-to-Q path.
     - model_agreement at tt, and the project's model_agreement_corners (within 5%) at every corner
   * - DR8
     - A boost bench with an initial condition on SN compares two identical cells.
     - boost_ratio measures nothing
     - benches/boost.sp writes '1' through the real WWL driver into both cells from an all-zero start, holds, ramps RWL through a kit buffer with RBL at 100 mV, and reads both currents 15 ns later.
     - boost_ratio; the planted fault tests/faults/ms_drain_on_vdd.patch
   * - DR9
     - No run checks the sense amplifier's offset against the margin.
     - risk
     - The differential bench fires SE and checks Q on the same samples. The sense amplifier has its own bench at 40 mV (about 6.6 mV offset sigma from a 16-sample run at tt).
     - sense_decisions row (16 samples, every corner), sense_amp_decisions; the fixed-seed mismatch pattern runs of make corners (benches/corners.toml), recorded in doc/datasheet.md
   * - DR10
     - MS gate tunnelling drains a '1' at ff_hot.
     - retention at risk
     - The MS gate current was characterised first (3.3 nA/um2 at 1.2 V, ff_hot). A 6 fF MIM capacitor on SN keeps the MS gate near a third of the storage capacitance. The droop stays above its 300 mV budget (416 mV) because a smaller gate share fails boost_ratio.
     - droop row (pending), retention
   * - DR11
     - A planted fault of MW at minimum length cannot fail retention.
     - blocks that fault
     - The fault becomes MW drawn as sg13_lv_nmos, which leaks 5.8 nA at ff_hot against 1 pA for the hv device, in the column's layout script and the cell's schematic alike (tests/faults/mw_lv_nmos.patch, built before its run). The model bench's leakage parameter and retention show it on a run of under a minute.
     - model_retention at ff_hot (the planted fault gives 0 us)
   * - DR12
     - CI time far above the plan's estimate.
     - time-out risk
     - Seconds per cycle were measured first (column and macro, README.md). Holds have an explicit largest step, only the needed nodes are saved, all cells of a column are written by one pulse, and the column runs use looser tolerances in their own decks. The control block's twelve-cell delay chain was replaced by an RC delay, the writeback check was moved into the pattern run, and the differential bench reads two columns at once without writeback. A pattern run takes 49 to 56 minutes with all cores busy, and .ci/run 79 minutes on 8 cores (commit 0132b3d); with other runs beside it, the CI run of commit aae7d5a took 93.5 minutes and its pattern runs 60 to 64 minutes.
     - run times in README.md, measured in the clean-clone runs of commits 0132b3d and aae7d5a
   * - WB1
     - A control slip that blocks the WWL pulse in read cycles passes the pattern row, because reading is non-destructive and the run is short.
     - refresh would restore nothing
     - The pattern bench presets row 0 of the whole macro to drooped '1' (VDD - 0.4 V) and '0' (0.2 V) levels before its conditioning read, and counts the cells of that row that end the read cycle above VDD - 0.15 V or below 0.1 V.
     - writeback_restore and writeback_read rows, every corner
   * - CR1
     - The sense_decisions row had samples and no corners, so it was judged at tt alone.
     - a project row checked one corner of five
     - The row lists the five corners.
     - sense_decisions at every corner, 16 samples each
   * - CR2
     - The trim balanced fresh margins, so at ff_hot a '1' ran out after 20 to 50 us while the '0' kept 460 mV, and the retention bench's first two hold points were 20 and 50 us.
     - retention margin unknown
     - The trim keeps the code that maximises the worse of the '0' margin and the margin of a '1' read after 20 us of hold with WBL low less a 180 mV reserve for the hot droop, at 27 C (trim/trim_search.tcl). The retention bench holds at 20, 25, 31, 38, 47, 58, 72, 90, 112, 140, 175 and 218 us and prints the worst '1' margin at 20 us. make retention sweeps in 4 us steps around the first failure of each sample.
     - retention and retention_long rows; make retention record in doc/datasheet.md
   * - CR3
     - The ladder was too narrow: ss sat on the top code and ff one code above the bottom.
     - differential and retention at risk after layout
     - The ladder spans 0.400 to 0.659 of VDD in steps of 3.7%, about 40 mV of RBLD a step at ff. Every process's code has at least one code to spare at each end (ff on code 1, the others on 3 to 5).
     - trim_table at every corner; differential
   * - CR4
     - Two codes within 4 mV of each other, under the 10 mV that the loose trim tolerances moved the margins, so the table could flip with no change in the design.
     - a met row could fail at random
     - The trim runs at reltol=1e-4 and chgtol=1e-16, within 1.5 mV of a run at 1e-5, and the ladder's offset puts every process's best code at least 10 mV ahead of its neighbours (14.0, 19.1, 24.5, 10.0 and 25.8 mV for tt, ss, ff, sf and fs in the make trim run of the ladder at 0.400 of VDD).
     - trim_table at every corner; the sign-off run of commit 595133b gave the same codes and margins as the make trim run that wrote its table
   * - CR5
     - The write window's RC was never emptied, so after a stopped clock or at 55% duty it ended past, or 0.9 ns before, the next rising edge.
     - fails control_wwl_end outside the benched clock
     - An NMOS empties the timer's MIM from the window's close to the next CLK fall, so every window starts from 0 V (design/control.spice).
     - control_timing at 45%, 50% and 55% duty and on the first cycle after CLK was held high for 100 ns, every corner
   * - CR6
     - The WWL driver used the kit's wire-load model as two power-up bias capacitors.
     - a stand-in element in a design file
     - Both were removed. The wider cross-coupled pull-up alone holds WWL low at power-up.
     - wwl_powerup at every corner (71 mV worst) and at seven crossed corners (79 mV worst)
   * - CR7
     - The column benches wrote with a 4.0 ns pulse and read with RSEL at 1.1 ns, the tt timing, at every corner.
     - retention and differential measured under easier timing
     - The column benches take the latest read select over the corners and the narrowest write window (benches/lib/column.tcl, from control_timing).
     - retention and differential at ff_hot
   * - CR8
     - No bench read a solid-'1' row, so the 50 mV RWL-droop budget of sixteen '1' cells was never checked.
     - a gap in coverage, no fault
     - None needed. A whole-macro run with solid '1' and '0' rows, made outside the project during the review of the first circuit, read every bit right at tt and at ss, 85 C and 1.08 V, with RWL falling by 4 and 11 mV.
     - that outside run only; no project bench covers it
   * - CR9
     - CI ran 78 minutes on 8 cores because the 0.9 V pattern run started last, and extracted columns slow every macro cycle.
     - CI time-out after layout
     - The locked limits list the whole-macro rows first. A pattern run on the extracted column takes about 52 minutes with all cores busy.
     - the measured .ci/run time in README.md
   * - CR10
     - One cell-size reference cell set the reference of all sixteen cells of its column, so its mismatch moved every read of the column at once.
     - retention and differential set by one small device pair
     - The reference had four cell-size MS and four MR, two in series and two in parallel. With the periphery sized to its margin it is one cell-size MS and MR again: the larger reference held more capacitance on RBLD than a cell holds on RBL, so the sense amplifier's tail step lifted the two lines unequally and moved the decision threshold in the column by 30 mV or more (DC10), and its four MR gates loaded RWLD. Its sigma is traded against the differential and retention over mismatch.
     - differential and sense_decisions over 16 samples at every corner, retention over 8 samples, sense_threshold over mismatch at every corner
   * - CR11
     - supply_current was met by 7 uA on the schematic, and the drawn column adds switched wire capacitance.
     - a met binding row at risk after layout
     - The control block went from 72.8 to 57.0 uA, and the column's periphery was compacted. On the extracted columns the macro still draws 299 uA against 250 uA.
     - supply_current, pending with its attempts in doc/failures.md
   * - DC1
     - The column benches did not give the reference line the macro's surroundings. In the macro all sixteen reference cells hang on VDUM and RWLD and lift VDUM at every read, and only the bench decoupled VDUM. A whole-macro run had VDUM 54 to 64 mV high at SE and RBLD at 397 to 408 mV, where the column benches gave about 375 mV.
     - trim, differential, retention and model taken about one code away from the macro's reference
     - The macro holds a 45 x 45 um MIM on VDUM (design/generate.tcl), and the bench drives the pin from the ladder tap alone. The column benches load VDUM and RWLD with the other columns' reference cells, RBLD loads and SEN loads, and carry the same MIM. The trim, differential, retention, access and model benches were run again, and the ladder moved 0.2 of a step (doc/failures.md).
     - vdum_kick at every corner (pattern); RBLD at SEN of the access and pattern benches at tt side by side in doc/datasheet.md
   * - DC3
     - VDUM had not settled when the first reads were taken: 77 mV below its tap at the drooped-row read of the macro, 27 mV low in the model's parameters at ss_cold.
     - writeback rows, trim and model read at a wrong reference
     - The ladder is on from the start, and two short pre-runs set VDUM's start so that it sits at the sample's settled level once the supplies are up (bench::settle_vdum). Every column and macro bench prints VDUM's distance from its settled level at its first read. The model's vdum_v is the tap's ratio of VDD, taken from the ladder's resistor lengths (bench::tap_ratio), and no longer a sample of the node.
     - the vdum_settled rows of the pattern, current, access, differential, retention, trim and model benches (at most 1 mV)
   * - DC2
     - The model took CLK to RWL (1.88 ns at tt) from the column benches' fixed row select, while the macro's RWL reaches 50% at about 1.2 ns, so SE placed 5 ns after the macro's RWL was taken as early and the model returned X. The model also left out the SE-to-SEN delay of the control's sense gate and driver, and decided with the specification's 40 mV where the amplifier in the column needs a few mV.
     - the model could not be used at the macro's own timing
     - The model bench runs two reads of the whole macro with the extracted columns and takes CLK to RWL 50% and SE to SEN from them (t_rwl_ns, t_se_sen_ns). Q follows SE by both delays and the sense time. The model's band is the decision band that the threshold runs measure in the bench's own column at the corner, widened by one target step. The column benches already drove SEN through the control's sense gate and driver.
     - model_timed_reads (the model with SE 5.0 ns after the macro's RWL, 128 bits at every corner, no X and no wrong bit); model_agreement_corners; model_parameters, which now compares the read map too
   * - DC4
     - refresh_interval is six bits and the controller applied any value. At 63 a row waited 1008 cycles with no traffic and up to 1011 with waits, past the 1000 cycles of 20 us, and at 1 to 3 requests merged, so the stated bound of 16 x interval + 3 cycles did not hold.
     - the register's top code broke the retention row in use
     - The controller clamps the interval to LONGEST_INTERVAL (62), so 63 acts as 62 (995 cycles, 19.9 us). The bound is restated as 15 x S + interval + 3 cycles, which is 16 x interval + 3 from 4 up and 64, 65 and 96 cycles at 1, 2 and 3 (doc/datasheet.md, Refresh).
     - refresh_bench at intervals 0, 1, 2, 3, 5, 62 and 63, each row's age checked against the bound and against 1000 cycles, and each run required to reach its bound; the planted counter fault
   * - DC7 (documents)
     - The datasheet's cell table gave MW's terminals in the wrong order, doc/failures.md said that half of the retention samples failed at 50 us, model_parameters skipped the read map, the WWL driver bench loaded WWL with 15 fF where the extracted row has more, and layout/column.tcl carried a stale comment on the narrowest window.
     - documents and a row that compared less than they claimed
     - MW's terminals are given in the netlist's order (SN WWL WBL VSS), the retention sentence points to the retention sweep, model_parameters compares every read point, and the WWL driver bench carries 34 fF, sixteen extracted columns' WWL wire (1.98 fF each) and the driver's stub. The redrawn layout/column.tcl of the 5 um column has no comment on a window left.
     - the review table; model_parameters at every corner; wwl_driver at every corner
   * - DC8
     - A split of the supply current by block through 0 V sources in series with VDD stopped the power-up ramp with "timestep too small".
     - a bench change could stop a macro run for no design reason
     - The current bench gives each block its own supply source with the same ramp, from a copy of the top netlist in its run folder whose VDD pins are split by block. The VDUM ladder no longer ramps and VDUM starts settled.
     - current at tt, with its per-block figures in doc/datasheet.md
   * - DC9
     - A clean-clone CI run hung in the refresh controller's synthesis, in Yosys's wait for ABC's prompt, until the bench's time-out, and make check then skipped the column's configuration.
     - CI fails at random, and the column's sign-off is skipped when it does
     - ABC is named through a wrapper, so Yosys starts a fresh ABC for every run, and synthesis runs under a 4-minute limit with one retry. make check runs every configuration and fails at the end if any failed.
     - five runs of the flow on a busy machine in doc/failures.md; .ci/run
   * - DC5
     - supply_current was 297 uA against 250 uA. The sense amplifiers took 122 uA (tail recharge, kickback dummies and their inverter, Q driver, NOR latch), the control 71 uA, the RWL and RWLD drivers 56 uA, the write drivers 31 uA, while the worst differential was 231 mV against 40 mV.
     - a binding row missed by 19%
     - The sense amplifier lost its kickback dummies and most of its width, and its input pair's drains are shorted while idle. The write driver lost its latch and WLE, since the amplifier's latch holds Q and the data register holds DL. The reference is one cell-size MS and MR. RWL and RWLD fall a fixed delay after SE has passed the sense gate, and the control lost its clock delay chain. The current bench splits the columns between amplifiers and write drivers. The 200 uA budget is still missed by the amplifiers, write drivers and control (doc/failures.md, attempt 5).
     - supply_current with the per-block figures of the current bench in doc/datasheet.md; control_rwl_after_sen; current-budget in signoff/pending
   * - DC6
     - The column was 8.0 um wide, set by the sense amplifier, where a cell needs about 3.4 um, so sixteen columns took 90% of the area of the kit's 2-kbit SRAM macro.
     - the macro's reason to exist
     - The column is drawn at a 5.0 um pitch by layout/column.tcl: the bit-line lanes moved left, the MIM is drawn with its contact at one edge so neighbouring TopMetal1 stays 2.05 um apart, and the periphery is one device wide in bands down the column. The first 5 um drawing coupled SN to WBL by 0.50 fF, which a VSS shield brought to 0.023 fF (doc/failures.md).
     - column.area_um2 and the column's width in doc/datasheet.md; signoff/column.toml (DRC, LVS, the planted missing-strap fault)
   * - DC7 (amplifier wiring)
     - The sense amplifier's devices were mirrored about the column's centre line but its wiring was not, which put about 8 mV of systematic kick against a '1'.
     - a symmetry claim stronger than the layout
     - In the 5 um column the input pair is one strip, the latch pairs are mirrored strips, and the trunks of RBL and RBLD, XP and XN, OUTP and OUTN lie at mirrored positions, with ENB on the centre line and SEN and TAIL on two mirrored trunks each. The extracted pairs differ by 0.4% (RBL, RBLD), 2.7% (XP, XN) and 0.2% (OUTP, OUTN). WBL still couples 0.36 fF to RBL and 0.12 fF to RBLD.
     - the extracted netlist of signoff/column.toml; sense_threshold at every corner
   * - DC10
     - In the column the sense amplifier needed far more than 40 mV to read a '1': at ff_hot sixteen '1' cells read wrong with +41 to +45 mV at SE, and the lone amplifier's rows and the differential bench could not see it.
     - a read with the certified 40 mV could be wrong, and retention was cut short by the amplifier
     - A threshold bench presets storage levels around the reference in two columns, reads them upwards after a '1', downwards after a '0' and alternating, and prints the band outside which every read is right. The causes were the reference's heavier load on RBLD (a cell-size reference now), the input pair's drains keeping the last decision's levels (now shorted while idle), and, in the first 5 um drawing, SN's coupling to WBL (now shielded) (doc/failures.md).
     - sense_threshold (at most 20 mV) at every corner over mismatch
   * - RV2
     - RE and WE are each taken twice; an edge between the two wrote an unread row or the old word.
     - a marginal input edge corrupts a row
     - Circuit unchanged; the datasheet states setup and hold.
     - control_input_window, every corner
