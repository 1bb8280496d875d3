# ascgaincellbuffer

ascgaincellbuffer is a 256-bit gain-cell eDRAM macro, 16 rows by 16 columns, for the line buffer of a CMOS image sensor on IHP SG13G2. Every bit is a boosted 3T cell: the storage and read devices (sg13_lv_nmos) sit in series from the read word line RWL to the read bit line RBL, with the storage drain on RWL. When RWL rises, the inverted channel of a storage device that holds a '1' couples its gate up, so a '1' reads with extra overdrive while a '0' barely moves. The write device is a long sg13_hv_nmos on a 2.5 V write word line, which passes a full '1' and leaks little at zero gate. One 20 ns cycle at 50 MHz either reads a row and writes it back, or writes a new line.

The macro is designed at transistor level and simulated in ngspice. Nothing is drawn yet.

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
      | PRE WB SEN WLE DL                +----------------------------------+
      +--------------------------------->| 16 columns: 16 cells, reference  |--> Q[15:0]
                                         | cell on RBLD, predischarge, sense|
                                         | amplifier, write driver          |
                                         +----------------------------------+
```

## Results

Every figure below comes from the schematic (design/ with estimated wire loads), simulated by the named signoff bench, with no mismatch unless samples are given. None comes from an extracted layout yet, and none from the model. The full table, with the figures of the project's own rows, is in doc/datasheet.md, and signoff/pending lists what is not met or not built.

The column, cell and block figures are from the sign-off run of `make check` on a clean clone of commit "Control with an RC write-window end and a gated data clock". In that run the whole-macro pattern at ss_cold stopped with "timestep too small" at ngspice's default tolerances, and at sf_cold one writeback stored the wrong value, so the write driver's latch now closes after the write window and the macro benches run with loosened tolerances and a 0.3 ns largest step (doc/failures.md, "Loose tolerances in the macro"). The pattern and current figures are from `signoff sim` runs of those benches on the final design, at every corner.

| row | limit | figure | where | bench |
|---|---|---|---|---|
| pattern_typical | 1024 bits | 1024 | tt | pattern |
| pattern_corners | 1024 bits | 1024 at each of the five corners | all | pattern |
| read_access | at most 8 ns | 5.67 ns (schematic column) | ss_cold | access |
| retention | at least 20 us | 20 us, worst of 8 samples: every sample reads right at 20 us, and in 4 of 8 the sixteen '1' cells all read wrong at 50 us (schematic columns) | ff_hot | retention |
| differential | at least 40 mV | 222 mV, worst of 16 samples at the worst corner; no wrong decision in 80 samples | ss_cold | differential |
| boost_ratio | at least 1.3 | 1.41 | tt | boost |
| supply_current | at most 250 uA | 243 uA (230 from VDD, 13 from VWH) | tt | current |
| droop (project) | at most 300 mV | 416 mV, not met | ff_hot | droop |
| writeback_restore, writeback_read (project) | 16 cells | 16 of 16 and 16 of 16 at every corner | all | pattern |
| pattern_low_voltage (stretch) | 1024 bits | 1024 | tt at 0.9 V | pattern |
| retention_long (stretch) | at least 100 us | 20 us, not met | ff_hot | retention |

The storage-node check after each writeback counts as the second check of a bit in the pattern bench (doc/datasheet.md, "How the benches measure").

## Set-up

The project needs ngspice 45 with OSDI, the IHP SG13G2 kit under `$PDK_ROOT`, tclsh 8.6 with tcllib, GNU make, and the sign-off command `signoff`. `signoff` is the project's sign-off: its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

```
make typical    # the whole macro writes and reads checkerboard and inverse at tt
make check      # the project's own tests, then signoff run on every configuration
```

`make trim` reruns the VDUM trim search and rewrites trim/vdum_trim.txt. `make corners`, `make column`, `make retention`, `make model` and `make refresh` are not built yet and stop with a message.

## Run times

Measured in the sign-off run of `make check` on a clean clone of commit "Control with an RC write-window end and a gated data clock", on this machine with 8 cores, one ngspice thread a run and all cores busy most of the time (minutes of one core). That run was stopped after 63 minutes, once the ss_cold pattern had failed, so the 0.9 V pattern run and the planted fault did not finish in it; their times below are estimates from the other pattern runs.

| bench | runs | minutes a run | minutes in all |
|---|---|---|---|
| pattern (whole macro, 67 cycles and the SE pre-run) | 6 | 49 to 57 in the sign-off run, 39 to 43 in the final `signoff sim` runs with seven runs at once | about 320 |
| differential (two columns, 16 samples at 5 corners) | 80 | 0.9 to 1.3 | 86 |
| retention (two columns, 210 us, 8 samples) | 8 | 3.0 to 3.5 | 26 |
| current (whole macro, 15 cycles) | 1 | 14 | 14 |
| control_timing (plain deck, 50 ps steps) | 5 | up to 6.6 | 14 |
| trim (8 codes of a short column run) | 5 | 0.8 to 0.9 | 4 |
| sense_amp, wwl_driver, wwl_powerup, access, boost, droop | 18 | under 1 | about 3 |

The whole sign-off run is about 470 CPU-minutes. signoff takes the runs in the order of the rows, so the 0.9 V pattern run of the last locked row starts only when every run of the rows before it has started, about 36 minutes in, and a full `.ci/run` is expected to take about 95 minutes on 8 cores. The last complete `.ci/run` on a clean clone, of the design before the RC write window, took 128 minutes (705 CPU-minutes).

A cycle of the whole macro costs about 40 s of one core with all cores busy, down from about 60 s. The twelve-cell delay chain that ended the write window kept the transient in short steps for 5 ns after every clock edge, and an RC delay replaced it (doc/failures.md, "Run time of the macro"). Both the 20 minutes planned for one run and the 200 CPU-minutes planned for CI, which a 2-core machine would need to stay within CI's 120 minutes, are still out of reach, as signoff/pending records.

## Layout of the repository

| folder | contents |
|---|---|
| design/ | one block a file, hand-written SPICE subcircuits, and the generator of the column and top netlists |
| benches/ | ngspice decks and Tcl command benches, with their shared procedures in benches/lib |
| trim/ | the VDUM trim table, the trim search and the table writer |
| signoff/ | the configuration, copies of the locked limits, and the pending list |
| doc/ | datasheet, design review table, design-failure notes |
| tests/ | tests of the benches' own measurement code, with cases/ and fixtures/ |
