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

All figures are from the sign-off run of `make check` on a clean clone (commit "Bench time limits above the measured run times").

| row | limit | figure | where | bench |
|---|---|---|---|---|
| pattern_typical | 1024 bits | 1024 | tt | pattern |
| pattern_corners | 1024 bits | 1024 at each of the five corners | all | pattern |
| read_access | at most 8 ns | 5.64 ns (schematic column) | ss_cold | access |
| retention | at least 20 us | 20 us, worst of 8 samples: every sample reads right at 20 us, and in 4 of 8 the sixteen '1' cells all read wrong at 50 us (schematic column) | ff_hot | retention |
| differential | at least 40 mV | 236 mV, worst of 16 samples at the worst corner; no wrong decision in 80 samples | ss_cold | differential |
| boost_ratio | at least 1.3 | 1.41 | tt | boost |
| supply_current | at most 250 uA | 279 uA (267 from VDD, 13 from VWH), not met | tt | current |
| droop (project) | at most 300 mV | 416 mV, not met | ff_hot | droop |
| writeback_restore (project) | 16 cells | 16 of 16 and 16 of 16 at every corner | all | writeback |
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

Measured in the sign-off run of `make check` on a clean clone, on this machine with 8 cores, one ngspice thread a run and all cores busy most of the time (minutes of one core):

| bench | runs | minutes a run | minutes in all |
|---|---|---|---|
| pattern (whole macro, 67 cycles) | 6 | 65 to 75 | about 410 |
| differential (column, 16 samples at 5 corners) | 80 | 1.5 to 2.8 | 177 |
| retention (two columns, 210 us, 8 samples) | 8 | 4.5 to 6.3 | 48 |
| writeback (whole macro, 5 cycles) | 5 | 7 to 8 | 39 |
| current (whole macro, 15 cycles) | 1 | 19 | 19 |
| trim (8 codes of a short column run) | 5 | 1.0 | 5 |
| sense_amp, control_timing, wwl_driver, wwl_powerup, access, boost, droop | 22 | under 1, control_timing about 3 | about 20 |

A 20 ns cycle of the whole macro costs about 45 s of one core on an idle machine and about 60 s with all cores busy, and a cycle of the column bench about 2.5 s. The whole `.ci/run` took 128 minutes on 8 cores (705 CPU-minutes), because the stretch run at 0.9 V is the last row of the locked limits and starts only when the five corner runs have finished. That is over the 20 minutes planned for the longest run, the 200 CPU-minutes planned for CI and CI's own 120 minutes, as signoff/pending records. The whole-macro simulation has to become about a third cheaper before CI fits.

## Layout of the repository

| folder | contents |
|---|---|
| design/ | one block a file, hand-written SPICE subcircuits, and the generator of the column and top netlists |
| benches/ | ngspice decks and Tcl command benches, with their shared procedures in benches/lib |
| trim/ | the VDUM trim table, the trim search and the table writer |
| signoff/ | the configuration, copies of the locked limits, and the pending list |
| doc/ | datasheet, design review table, design-failure notes |
| tests/ | tests of the benches' own measurement code, with cases/ and fixtures/ |
