# ascgaincellbuffer

ascgaincellbuffer is a 256-bit gain-cell eDRAM macro, 16 rows by 16 columns, for the line buffer of a CMOS image sensor on IHP SG13G2. Every bit is a boosted 3T cell: the storage and read devices (sg13_lv_nmos) sit in series from the read word line RWL to the read bit line RBL, with the storage drain on RWL. When RWL rises, the inverted channel of a storage device that holds a '1' couples its gate up, so a '1' reads with extra overdrive while a '0' barely moves. The write device is a long sg13_hv_nmos on a 2.5 V write word line, which passes a full '1' and leaks little at zero gate. One 20 ns cycle at 50 MHz either reads a row and writes it back, or writes a new line.

The macro is designed at transistor level and simulated in ngspice. Nothing is drawn yet.

```
 CLK A[3:0] RE WE D[15:0]                       SE    VDUM    VWH
      |                                          |      |       |
 +----v------+ RSEL[15:0]  +------------+ RWL[15:0] |      |       |
 | control   |------------>| RWL drivers|--------+ |      |       |
 | registers | RSELD       | (17)       |-RWLD---+ |      |       |
 | decoder   |------------>+------------+        | |      |       |
 | phases    | WSEL[15:0]  +------------+ WWL[15:0]|      |       |
 |           |------------>| WWL drivers|--------+ |      |       |
 |           |             | (16)       |<-------|-|------|-------+
 +-----------+             +------------+        v v      v
      | PRE WB SEN WLE DL                +----------------------------------+
      +--------------------------------->| 16 columns: 16 cells, reference  |--> Q[15:0]
                                         | cell on RBLD, predischarge, sense|
                                         | amplifier, write driver          |
                                         +----------------------------------+
```

## Results

Every figure below is from the schematic (design/ with estimated wire loads), simulated by the named signoff bench. None comes from an extracted layout yet, and none from the model.

| row | limit | figure | corner | run |
|---|---|---|---|---|
| pattern_typical | 1024 bits | see below | tt | `signoff sim signoff/ascgaincellbuffer.toml pattern --corner tt` |
| boost_ratio | at least 1.3 | 1.41 | tt | `... boost --corner tt` |
| differential (no mismatch) | at least 40 mV | 370 mV | tt | `... differential --corner tt --samples 0` |

The remaining rows, their figures and the list of what is not met or not built are in doc/datasheet.md and signoff/pending.

## Set-up

The project needs ngspice 45 with OSDI, the IHP SG13G2 kit under `$PDK_ROOT`, tclsh 8.6 with tcllib, GNU make, and the sign-off command `signoff`. `signoff` is the project's sign-off: its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

```
make typical    # the whole macro writes and reads checkerboard and inverse at tt
make check      # the project's own tests, then signoff run on every configuration
```

`make trim` reruns the VDUM trim search and rewrites trim/vdum_trim.txt. `make corners`, `make column`, `make retention`, `make model` and `make refresh` are not built yet and stop with a message.

## Run times

Measured on this machine (8 cores, one ngspice thread a run):

| run | time |
|---|---|
| column bench, per 20 ns cycle | see doc/datasheet.md |
| macro bench, per 20 ns cycle | see doc/datasheet.md |

## Layout of the repository

| folder | contents |
|---|---|
| design/ | one block a file, hand-written SPICE subcircuits, and the generator of the column and top netlists |
| benches/ | ngspice decks and Tcl command benches, with their shared procedures in benches/lib |
| trim/ | the VDUM trim table and the trim search |
| signoff/ | the configuration, copies of the locked limits, and the pending list |
| doc/ | datasheet, design review table, design-failure notes |
| tests/ | tests of the benches' own measurement code, with cases/ and fixtures/ |
