# ascgaincellbuffer

ascgaincellbuffer is a 256-bit gain-cell eDRAM macro, 16 rows by 16 columns, for the line buffer of a CMOS image sensor on IHP SG13G2. Every bit is a boosted 3T cell: the storage and read devices (sg13_lv_nmos) sit in series from the read word line RWL to the read bit line RBL, with the storage drain on RWL. When RWL rises, the inverted channel of a storage device that holds a '1' couples its gate up, so a '1' reads with extra overdrive while a '0' barely moves. The write device is a long sg13_hv_nmos on a 2.5 V write word line, which passes a full '1' and leaks little at zero gate. One 20 ns cycle at 50 MHz either reads a row and writes it back, or writes a new line, and every row must be read or written within 20 us.

The macro is designed at transistor level and simulated in ngspice. One column (sixteen cells, the reference cell, predischarge, sense amplifier and write driver) is drawn by a Magic script, passes the kit's DRC and netgen LVS, and is extracted; every bench that contains a column simulates the extracted netlist. The row drivers and the control are schematics with estimated wire loads. The macro holds its own decoupling on the VDUM pin, and the column benches give each column the reference lines, SEN path and decoupling that the macro gives it, so their figures are the macro's. A real-number SystemVerilog model takes its parameters from block simulations at each corner, and a refresh controller in SystemVerilog, verified around the model in Icarus, goes through the kit's OpenROAD flow. doc/datasheet.md is the datasheet.

```
 CLK A[3:0] RE WE D[15:0]                      SE    VDUM    VWH
      |                                         |      |       |
 +----v------+ RSEL[15:0]  +------------+ RWL[15:0]    |       |
 | control   |------------>| RWL drivers|--------+|    |       |
 | registers | RSELD       | (17)       |-RWLD---+|    |       |
 | decoder   |------------>+------------+        ||    |       |
 | phases    | WSEL[15:0]  +------------+ WWL[15:0]    |       |
 |           |------------>| WWL drivers|--------+|    |       |
 |           |             | (16)       |<-------||----|-------+
 +-----------+             +------------+        vv    v
      | PRE WB SEN DL                    +----------------------------------+
      +--------------------------------->| 16 columns: 16 cells, reference  |--> Q[15:0]
                                         | cell on RBLD, predischarge, sense|
                                         | amplifier, write driver          |
                                         +----------------------------------+
```

## Results

The figures come from `.ci/run` (the project's own tests, then `make check`) on a clean clone of commit 70c8a5f, unless a row names another run. That run was not green: the pattern at sf_cold stopped with "timestep too small" at the bench's VDUM ladder tap, a numerical fault of the bench (doc/failures.md, "Stiff loop at the used ladder tap"), so pattern_corners and the pattern's per-corner rows had no value at sf_cold. Every other row of the macro was met except droop, which is listed in signoff/pending, the faults check caught all three planted faults, and the drawn column's configuration ended in SIGNOFF PASS. Commit f441ec1 parts the tap's MIM from the macro's with 1 kOhm; the sf_cold figures of the pattern come from `.ci/run` on a clean clone of that commit, which was green: the macro's configuration ended in SIGNOFF OPEN with every row met but droop, every planted fault caught, and the column's in SIGNOFF PASS. Its other figures differ from those below by at most 0.02 in their last digits, except supply_current at 239.1 uA. Rows marked extracted simulate the drawn column's extracted netlist, inside the whole macro or in a column bench; the control, the row drivers and the cell and block benches are schematics. The full table is in doc/datasheet.md.

| row | limit | figure | where | view | bench |
|---|---|---|---|---|---|
| pattern_typical | 1024 bits | 1024 | tt | extracted | pattern |
| pattern_corners | 1024 bits | 1024 at tt, ss_cold, ff_hot and fs_hot; 1024 at sf_cold (commit f441ec1) | all | extracted | pattern |
| read_access | at most 8 ns | 6.515 ns, SE-to-SEN delay included | ss_cold | extracted | access |
| retention | at least 20 us | 175 us in the worst of 8 samples, worst '1' margin at 20 us 361.3 mV | ff_hot, 8 samples | extracted | retention |
| differential | at least 40 mV | 247.0 mV (tt), 138.4 mV (ss_cold), 249.5 mV (ff_hot), 133.8 mV (sf_cold) and 214.3 mV (fs_hot), no wrong decision | all, 16 samples each | extracted | differential |
| sense_threshold (project) | at most 20 mV | at most 9.9 mV (ff_hot), 9.6 mV (sf_cold), 8.8 mV (tt), 6.6 mV (fs_hot) and 1.4 mV (ss_cold) | all, 2 samples of two columns | extracted | threshold |
| boost_ratio | at least 1.3 | 1.42 | tt | schematic | boost |
| supply_current | at most 250 uA | 238.8 uA (224.0 from VDD, 14.8 from VWH); sense amplifiers 98.1, write drivers 23.4, control 60.5, RWL drivers 21.2, RWLD driver 19.0 uA; 0.30 uA with CLK stopped | tt | extracted | current |
| droop (project) | at most 300 mV | 416 mV, not met | ff_hot | schematic | droop |
| writeback_restore, writeback_read (project) | 16 cells | 16 of 16 at tt, ss_cold, ff_hot and fs_hot; 16 of 16 at sf_cold (commit f441ec1) | all | extracted | pattern |
| vdum_kick (project) | at most 20 mV | 4.3 mV (ff_hot) | all | extracted | pattern |
| vdum_settled rows (project) | at most 1 mV | at most 0.06 mV | all | extracted | every column and macro bench |
| pattern_low_voltage (stretch) | 1024 bits | 1024 | tt at 0.9 V | extracted | pattern |
| retention_long (stretch) | at least 100 us | 175 us in the worst of 8 samples (218 us in four) | ff_hot, 8 samples | extracted | retention |
| model_agreement | within 15% | 1.18% (model 6.012 ns, transistors 5.942 ns); 0.89 to 1.66% over the five corners | tt (all) | model against extracted | model |
| model_timed_reads (project) | no X, no wrong bit | 0 of 128 bits at every corner, SE 5.0 ns after the macro's RWL | all | model | model |
| model_retention (project) | at least 20 us | 135.0 us | ff_hot | model | model |
| refresh_bench | no failure | 0 in 66,274 reads and 46,501 writes, every row within its interval's bound at intervals 0 to 3, 5, 62 and 63 | tt and ff_hot parameters | model and RTL | refresh_bench |
| refresh_reset | no unknown output | 0 | | RTL | refresh_reset |
| refresh_setup_slack, refresh_hold_slack | at least 0 | 9.244 ns (slow) and 0.106 ns (fast), 5% derate | | routed layout | refresh_flow |
| refresh_route | no violation | 0 | | routed layout | refresh_flow |
| column DRC, LVS (signoff/column.toml) | no error, match | SIGNOFF PASS: no DRC error, LVS match, access 6.523 ns at ss_cold (CI run of commit 70c8a5f), the planted missing-strap fault caught; 5.0 um wide, 583.9 um2 | | drawn column | drc, lvs |

The column is 5.0 um wide, where the first drawing was 8.0 um, so sixteen columns take 8,650 um2 at their pitch instead of 15,800 um2. doc/datasheet.md sets the macro beside the kit's own SRAM macros.

## Set-up

The project needs ngspice 45 with OSDI, the IHP SG13G2 kit under `$PDK_ROOT`, Magic, Netgen and KLayout, tclsh 8.6 with tcllib, GNU make, Icarus Verilog 13, Yosys and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, and the sign-off command `signoff`. The plot scripts in doc/plots need Python 3 with matplotlib. `signoff` is the project's sign-off: its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

```
make typical    # the whole macro writes and reads checkerboard and inverse at tt
make check      # the project's own tests, then signoff run on every configuration
```

| target | what it does |
|---|---|
| `make layout` | draws the column with layout/column.tcl into build/layout/column.gds |
| `make column` | DRC, LVS, extraction and read access of the drawn column (signoff/column.toml) |
| `make trim` | reruns the VDUM trim search and rewrites trim/vdum_trim.txt |
| `make corners` | the pattern at every corner and at 0.9 V, and fixed-seed mismatch runs at tt and fs_hot (benches/corners.toml) |
| `make retention TEMP=85` | retention at ff_hot and TEMP over 8 samples, swept in 4 us steps to the first failure of each, recorded in build/retention/record.txt |
| `make crossed` | each block's shortest bench at seven crossed corners (benches/crossed_corners.toml) |
| `make model` | the model bench at every corner, with the parameters copied to model/params |
| `make refresh` | the refresh controller's Icarus bench around the model, its reset test and the OpenROAD flow |

## Run times

`.ci/run` on a clean clone of commit f441ec1 took 90.4 minutes on this machine with 8 cores, with one ngspice thread a run; the longest run, a pattern, took 38.6 minutes. The clean-clone run of commit 70c8a5f took 82.5 minutes, with one pattern run stopped early (Results). The runs add up to about 600 CPU-minutes, as the runs' folders time them (from the first file a run writes to the last; the pattern runs from commit f441ec1, the others from commit 70c8a5f). The clean-clone run of commit 6776269, which adds the input-window case to control_timing, took 100.5 minutes, and its control_timing runs 12.3 to 14.4 minutes each, about 30 CPU-minutes more than the table gives:

| bench | runs | minutes a run | minutes in all |
|---|---|---|---|
| pattern (whole macro with extracted columns, 67 cycles and the pre-runs) | 6 | 34.2 to 38.6 | 221 |
| differential (two extracted columns, 16 samples at 5 corners) | 80 | 1.1 to 1.6 | 102 |
| retention (two extracted columns, 218 us, 12 hold points) | 8 | 11.2 to 13.3 | 100 |
| threshold (two extracted columns, four runs of 18 cycles, 2 samples at 5 corners) | 10 | 5.4 to 5.8 | 56 |
| model (two macro reads, the threshold runs, cell hold, column read and sense amplifier, then Icarus) | 5 | 7.4 to 8.4 | 39 |
| control_timing (control block, 22 cycles) | 5 | 7.0 to 7.9 | 37 |
| trim (8 codes of a short column run, tight tolerances) | 5 | 4.9 to 5.4 | 26 |
| current (whole macro, 15 cycles and a stopped clock) | 1 | 11.6 | 12 |
| refresh_flow (the stock OpenROAD flow on 3 cores) | 1 | 2.7 | 3 |
| refresh_bench (eight cases, three at once) | 1 | 1.0 | 1 |
| access, sense_amp, refresh_reset, boost, droop, wwl_driver, wwl_powerup | 23 | under 0.6 | 4 |
| faults check (the four planted faults and the clean rows) | 1 | about 7 | 7 |
| column configuration (DRC, LVS, extraction, access, the planted fault) | 1 | under 1 | 1 |

The six pattern runs start first and set the critical path: they end after about 40 minutes, and the differential, retention, control, trim, model and threshold runs then fill the machine to the end. The model bench now runs two whole-macro reads and the threshold runs in its own column, about 35 CPU-minutes more than before.

On a machine of this kind with 2 cores, 600 CPU-minutes take at least 5 hours, and the six pattern runs alone would take about 2 hours, so CI does not fit its 120 minutes there. The runs that cost the most are the six pattern runs (36% of the sum), the 80 differential samples (17%) and the 8 retention samples (16%). signoff/pending lists it (ci-two-cores).

## Layout of the repository

| folder | contents |
|---|---|
| design/ | one block a file, hand-written SPICE subcircuits, and the generator of the column and top netlists |
| layout/ | the column's Magic script |
| benches/ | ngspice decks and Tcl command benches, with their shared procedures in benches/lib, and the configurations of make corners and make crossed |
| trim/ | the VDUM trim table, the trim search and the table writer |
| model/ | the real-number model, its committed parameters of each corner and their copier |
| rtl/ | the refresh controller |
| tb/ | Icarus testbenches of the model, the refresh controller and its reset, with their Tcl runners |
| flow/ | the refresh controller's OpenROAD configuration, constraints and script |
| signoff/ | the configuration, copies of the locked limits, and the pending list |
| doc/ | datasheet, design review table, design-failure notes, the datasheet's plots and their scripts in doc/plots |
| tests/ | tests of the benches' own measurement code, with cases/ and fixtures/ |
