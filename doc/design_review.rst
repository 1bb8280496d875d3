Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. Each finding below names its failing case, how serious it was, what changed, and the bench or run that covers it now. A later review of the plan added the cases WB1 onwards.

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
     - VDUM comes from eight taps of a kit-resistor (rhigh) ladder on the bench's copy of VDD, 1.31% of VDD apart, so one step moves RBLD by at most 15 mV at 1.32 V (benches/vdum_ladder.spice).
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
     - The write driver latches its data and opens only in the write phase (WLE), so WBL moves only while RWL is low. Shielding is left to the layout.
     - differential reads that follow writes of the opposite value; the extracted column is not built yet
   * - DR5
     - Latches without a defined start, an access measure with no crossing, and a retention figure with no value when the first point fails.
     - blocks read_access, retention miscounted
     - Benches start with idle cycles and a conditioning read. A read is correct when Q is within 10% of its rail at a strobe 9.5 ns after the clock edge, before the write phase. Access is measured only where Q changes. Retention is 0 when the first point fails, and the bench prints whether the sweep ended without a failure.
     - tests/measure.test (known answers, both orders, missing and garbled inputs)
   * - DR6
     - Refresh starved by reads, and a stalled write lost.
     - blocks retention in use
     - To be met by the refresh controller with a bounded wait and a holding register.
     - open: refresh_bench, when the controller is built
   * - DR7
     - The model's access added delays that the row does not measure.
     - blocks model_agreement
     - The model's access will be (SE - RWL 50%) plus the sense time from the sense-amplifier block.
     - open: model_agreement, when the model is built
   * - DR8
     - A boost bench with an initial condition on SN compares two identical cells.
     - boost_ratio measures nothing
     - benches/boost.sp writes '1' through the real WWL driver into both cells from an all-zero start, holds, ramps RWL through a kit buffer with RBL at 100 mV, and reads both currents 15 ns later.
     - boost_ratio; the planted fault tests/faults/ms_drain_on_vdd.patch
   * - DR9
     - No run checks the sense amplifier's offset against the margin.
     - risk
     - The differential bench fires SE and checks Q on the same samples. The sense amplifier has its own bench at 40 mV (about 6.6 mV offset sigma from a 16-sample run at tt).
     - sense_decisions row (16 samples, every corner), sense_amp_decisions; the mismatch pattern runs of make corners are not built yet
   * - DR10
     - MS gate tunnelling drains a '1' at ff_hot.
     - retention at risk
     - The MS gate current was characterised first (3.3 nA/um2 at 1.2 V, ff_hot). A 6 fF MIM capacitor on SN keeps the MS gate near a third of the storage capacitance. The droop stays above its 300 mV budget (416 mV) because a smaller gate share fails boost_ratio.
     - droop row (pending), retention
   * - DR11
     - A planted fault of MW at minimum length cannot fail retention.
     - blocks that fault
     - The fault becomes MW drawn as sg13_lv_nmos, which leaks 5.8 nA at ff_hot against 1 pA for the hv device.
     - open: planted with the model
   * - DR12
     - CI time far above the plan's estimate.
     - time-out risk
     - Seconds per cycle were measured first (column and macro, README.md). Holds have an explicit largest step, only the needed nodes are saved, all cells of a column are written by one pulse, and the column runs use looser tolerances in their own decks. The control block's twelve-cell delay chain was replaced by an RC delay, the writeback check was moved into the pattern run, and the differential bench reads two columns at once without writeback. A pattern run still takes about 50 minutes with all cores busy.
     - run times in README.md; the pending row ci-time
   * - WB1
     - A control slip that blocks the WWL pulse in read cycles passes the pattern row, because reading is non-destructive and the run is short.
     - refresh would restore nothing
     - The pattern bench presets row 0 of the whole macro to drooped '1' (VDD - 0.4 V) and '0' (0.2 V) levels before its conditioning read, and counts the cells of that row that end the read cycle above VDD - 0.15 V or below 0.1 V.
     - writeback_restore and writeback_read rows, every corner
