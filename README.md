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

The figures come from `.ci/run` (the project's own tests, then `make check`) on a clean clone of commit e03359a, unless a row names another run. That run was not green: every row of the macro was met except droop, which is listed in signoff/pending, and the drawn column's configuration ended in SIGNOFF PASS, but the macro's configuration ended in SIGNOFF FAIL because the planted fault that draws MW as sg13_lv_nmos no longer applied to the redrawn layout script. Its patch was taken again in commit c40871e, and the whole of CI has not been run on that commit. On commit c40871e the macro's faults check was run alone (`signoff run signoff/ascgaincellbuffer.toml --only faults` on a clean clone): all three patched runs failed their rows, the MW fault with a '1' droop of 4.2 x 10^6 mV/us and a model retention of 0 us at ff_hot, and the check's clean run of the rows was stopped unfinished, so that check has no verdict. Rows marked extracted simulate the drawn column's extracted netlist, inside the whole macro or in a column bench; the control, the row drivers and the cell and block benches are schematics. The full table is in doc/datasheet.md.

| row | limit | figure | where | view | bench |
|---|---|---|---|---|---|
| pattern_typical | 1024 bits | 1024 | tt | extracted | pattern |
| pattern_corners | 1024 bits | 1024 at each of the five corners | all | extracted | pattern |
| read_access | at most 8 ns | 6.479 ns, SE-to-SEN delay included | ss_cold | extracted | access |
| retention | at least 20 us | 90 us in the worst of 8 samples, worst '1' margin at 20 us 261.4 mV | ff_hot, 8 samples | extracted | retention |
| differential | at least 40 mV | 331.8 mV (tt), 215.2 mV (ss_cold), 341.4 mV (ff_hot), 242.4 mV (sf_cold) and 298.0 mV (fs_hot), no wrong decision | all, 16 samples each | extracted | differential |
| sense_threshold (project) | at most 20 mV | at most 10.7 mV (ff_hot), 8.4 mV (ss_cold), 5.3 mV or less elsewhere | all, 2 samples of two columns | extracted | threshold |
| boost_ratio | at least 1.3 | 1.41 | tt | schematic | boost |
| supply_current | at most 250 uA | 238.6 uA (223.8 from VDD, 14.8 from VWH); sense amplifiers 97.6, write drivers 23.0, control 58.5, RWL drivers 21.7, RWLD driver 21.6 uA | tt | extracted | current |
| droop (project) | at most 300 mV | 416 mV, not met | ff_hot | schematic | droop |
| writeback_restore, writeback_read (project) | 16 cells | 16 of 16 at every corner | all | extracted | pattern |
| vdum_kick (project) | at most 20 mV | 5.1 mV (ff_hot) | all | extracted | pattern |
| vdum_settled rows (project) | at most 1 mV | at most 0.03 mV | all | extracted | every column and macro bench |
| pattern_low_voltage (stretch) | 1024 bits | 544, not met | tt at 0.9 V | extracted | pattern |
| retention_long (stretch) | at least 100 us | 90 us in the worst sample, not met | ff_hot, 8 samples | extracted | retention |
| model_agreement | within 15% | 1.10% (model 5.996 ns, transistors 5.931 ns); 0.76 to 1.59% over the five corners | tt (all) | model against extracted | model |
| model_retention (project) | at least 20 us | 64.6 us | ff_hot | model | model |
| refresh_bench | no failure | 0 in 29,330 reads and 21,198 writes | tt and ff_hot parameters | model and RTL | refresh_bench |
| refresh_reset | no unknown output | 0 | | RTL | refresh_reset |
| refresh_setup_slack, refresh_hold_slack | at least 0 | 9.209 ns (slow) and 0.118 ns (fast), 5% derate | | routed layout | refresh_flow |
| refresh_route | no violation | 0 | | routed layout | refresh_flow |
| column DRC, LVS (signoff/column.toml) | no error, match | SIGNOFF PASS: no DRC error, LVS match, access 6.484 ns at ss_cold, the planted missing-strap fault caught; 5.0 um wide, 583.9 um2 | | drawn column | drc, lvs |

The column is 5.0 um wide, where the first drawing was 8.0 um, so sixteen columns take 8,650 um2 at their pitch instead of 15,800 um2.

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

`.ci/run` on a clean clone of commit e03359a took 83.4 minutes on this machine with 8 cores, with one ngspice thread a run and nothing else on the machine; the longest run took 43.4 minutes. Its runs added up to 641 CPU-minutes, as the runs' folders time them (from the first file a run writes to the last):

| bench | runs | minutes a run | minutes in all |
|---|---|---|---|
| pattern (whole macro with extracted columns, 67 cycles and the pre-runs) | 6 | 38.7 to 43.4 | 245 |
| differential (two extracted columns, 16 samples at 5 corners) | 80 | 1.2 to 1.8 | 123 |
| retention (two extracted columns, 218 us, 12 hold points) | 8 | 12.7 to 14.8 | 107 |
| threshold (two extracted columns, four runs of 18 cycles, 2 samples at 5 corners) | 10 | 4.9 to 6.2 | 57 |
| control_timing (control block, 22 cycles) | 5 | 9.1 to 10.4 | 50 |
| trim (8 codes of a short column run, tight tolerances) | 5 | 6.4 to 7.6 | 36 |
| current (whole macro, 15 cycles) | 1 | 12.3 | 12 |
| model (cell hold, column read and sense amplifier, then Icarus) | 5 | 0.7 to 0.9 | 4 |
| refresh_flow (the stock OpenROAD flow on 3 cores) | 1 | 3.6 | 4 |
| access, sense_amp, refresh_bench, refresh_reset, boost, droop, wwl_driver, wwl_powerup | 24 | under 0.5 | 5 |
| column configuration (DRC, LVS, extraction, access, the planted fault) | 1 | under 1 | 1 |

The six pattern runs start first and set the critical path: they end after about 50 minutes, and the differential, retention, control, trim and threshold runs then fill the machine to the end. The smaller periphery made every column and macro cycle cheaper, which pays for the threshold runs: the run of commit 4ef4cd2 took 96.1 minutes and 711 CPU-minutes.

On a machine of this kind with 2 cores, 641 CPU-minutes take at least 5.3 hours, and the six pattern runs alone would take about 2 hours, so CI does not fit its 120 minutes there. The runs that cost the most are the six pattern runs (38% of the sum), the 80 differential samples (19%) and the 8 retention samples (17%). signoff/pending lists it (ci-two-cores).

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
