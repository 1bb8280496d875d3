# ascgaincellbuffer datasheet (draft)

ascgaincellbuffer stores 16 words of 16 bits in boosted 3T gain cells on IHP SG13G2. It reads a row with writeback, or writes a row, in every 20 ns cycle at 50 MHz. The column is drawn and extracted, and every bench that contains a column simulates its extracted netlist. The row drivers and the control are still schematics with estimated wire loads, and no model exists yet. Every figure names the run that made it and says whether it comes from the extracted column or the schematic.

## Ports

| port | direction | description |
|---|---|---|
| CLK | in | clock, 50 MHz, duty 45 to 55%, registers capture on the rising edge |
| A[3:0] | in | row address |
| RE | in | read with writeback, also used for refresh |
| WE | in | write of D into row A; RE and WE high together is a write |
| D[15:0] | in | write data, registered only in write cycles |
| Q[15:0] | out | read data, held until the next read |
| SE | in | sense enable from the bench, 5.0 ns after RWL 50% |
| VDUM | in | reference-cell gate bias, one of eight taps of a ladder on VDD |
| VWH | supply | write word-line supply, 2.5 V |
| VDD, VSS | supply | 1.08 to 1.32 V, and ground |

## Operation

A, RE and WE are registered on every rising CLK edge. The data registers take D only when WE is high, through a kit clock gate, so DL keeps the last written word through reads and idle cycles. The row decoder is predecoded: the two low address bits select one of four lines, and each group of four selects is gated by its own phase line, so a phase edge moves one group line and four selects. In a read cycle the predischarge (PRE) is released, the selected RWL and the reference word line RWLD rise about 1 ns after the clock (1.6 ns at ss_cold), and the bit line RBL of a '1' climbs while a '0' stays near 0.05 V. The reference line RBLD settles in between. SE, gated inside the macro by the registered RE, fires the sense amplifiers 5.0 ns after RWL 50%, and an SR latch holds Q.

RWL falls after CLK falls. The write window opens a dlygate4sd1 after the read select has fallen and closes on a timer that starts at the CLK fall: a 200 um rppd charges a 4 x 4 um MIM, and a long PMOS-heavy inverter senses it. An NMOS empties the MIM from the window's close to the next CLK fall, so every window starts from 0 V whatever the duty cycle or a clock stop before it. In the window the write driver's latch opens (WLE), WBL takes the sense data (writeback) or D (write), and WWL rises to VWH. WLE closes after WWL has fallen, and PRE returns after WLE.

A read cycle with writeback at tt (times in ns after the rising clock edge):

```
time     0  0.7 1.0      6.0  10  11.1 11.5  15.3 16.2 16.3 20
CLK      _/~~~~~~~~~~~~~~~~~~~~~\_________________________/~~
PRE      ~~~\_______________________________________/~~~~~~~~
RWL      _____/~~~~~~~~~~~~~~~~~~~~~~\________________________
SE/SEN   _______________/~~~~~~\______________________________
Q        xxxxxxxxxxxxxxxxx=====valid until the next read=========
WLE      ________________________________/~~~~~~~~~~~~\_______
WBL      ================================x===Q=================
WWL      _________________________________/~~~~~~\____________
```

A write cycle is the same without RWL, SEN and PRE release, and with D in place of Q on WBL.

| event | tt | worst corner |
|---|---|---|
| CLK rise to RSEL 50% | 1.01 ns | 1.621 ns (ss_cold, latest) |
| RWL at 10% to WWL at 10% of VWH | 0.74 ns | 0.500 ns (ff_hot, least) |
| WSEL width, narrowest of the four cases | 3.82 ns | 3.446 ns (fs_hot, least) |
| WSEL falling to the next CLK rise, worst of the four cases | 3.67 ns | 2.622 ns (ss_cold, least) |
| PRE below 10% ahead of RSEL 50% | 0.33 ns | 0.246 ns (ff_hot, least) |
| WLE rising ahead of WSEL | 0.18 ns | 0.140 ns (ff_hot, least) |
| WLE falling after WWL at 10% of VWH | 0.06 ns | 0.008 ns (ff_hot, least) |
| PRE returning after WWL at 10% of VWH | 0.06 ns | 0.004 ns (ff_hot, least) |

The four cases are a running clock at 50%, 45% and 55% duty and the first cycle after CLK was held high for 100 ns. The figures come from `signoff sim signoff/ascgaincellbuffer.toml control_timing` at the five corners on the bench of commit 37e86ee (control schematic, with the row drivers and lumped row and column loads taken from the extracted column). WLE must close after WWL is low, so the write driver's latch never closes on an open row. That holds at every corner, but only by 8 ps at ff_hot, and signoff/pending lists it.

## Cell


| device | kit device | size | terminals (d g s b) |
|---|---|---|---|
| MW | sg13_hv_nmos | 0.3/0.6 um | WBL WWL SN VSS |
| MS | sg13_lv_nmos | 0.3/0.4 um | RWL SN X VSS |
| MR | sg13_lv_nmos | 0.5/0.3 um | X RWL RBL VSS |
| CS | cap_cmim | 2 x 2 um, about 6 fF | SN VSS |

### Departures from the 65 nm original

The design follows "A Sub-0.9V Logic-compatible Embedded DRAM with Boosted 3T Gain Cell, Regulated Bit-line Write Scheme and PVT-tracking Read Reference Bias", section "Proposed 3T Gain Cell for Preferential Boosting". It departs from it as follows.

| item | original | here | reason |
|---|---|---|---|
| device polarity | PMOS cells, for low gate current | NMOS cells | the kit's lv NMOS reads faster, and a read bit line that rises from 0 V suits a plain NMOS predischarge |
| write access | thin-oxide device with an underdriven word line | sg13_hv_nmos, L = 0.6 um, word line at 2.5 V | passes a full '1', leaks about 1 pA at ff_hot, and needs no negative word line |
| storage capacitance | gate of the storage device | gate plus a 6 fF MIM capacitor | the lv gate tunnels 3.3 nA/um2 at 1.2 V and ff_hot, so the gate alone would lose a '1' in a few us |
| supply | 0.7 to 1.2 V | 1.08 to 1.32 V | the sensor's logic supply |
| highest boosted storage node | not stated | about 1.5 V at 1.32 V, ff_hot | a '1' written at 1.27 V and boosted during a read; from a single-cell sweep in plain ngspice with the committed sizes, not yet from a signoff bench |

### Device characterisation

Gate current of MS with drain, source and body at 0 V, per um2 of gate, and the off current of MW with its gate at 0 V and VDD across it, from `signoff sim signoff/ascgaincellbuffer.toml devchar` at each corner on the device models. `signoff run` does not run this bench, because no row uses it.

| corner | Ig at 0.8 V | Ig at 1.0 V | Ig at 1.2 V | Ig at 1.4 V | MW off | MW drawn as lv NMOS, off |
|---|---|---|---|---|---|---|
| tt | 0.065 nA/um2 | 0.21 | 0.61 | 1.52 | 3.6 fA | 72 pA |
| ss_cold | 0.0082 | 0.028 | 0.084 | 0.24 | 1.1 fA | 0.08 pA |
| ff_hot | 0.37 | 1.18 | 3.26 | 7.9 | 970 fA | 5,800 pA |
| sf_cold | 0.017 | 0.057 | 0.18 | 0.46 | 1.1 fA | 0.27 pA |
| fs_hot | 0.19 | 0.61 | 1.72 | 4.2 | 450 fA | 2,250 pA |

MS tunnelling dominates the loss of a '1' by three orders of magnitude over MW at ff_hot.

### Boost and droop

From `signoff sim` of the boost bench at tt and the droop bench at ff_hot, cell schematic; the sign-off run gave the same ratio and a droop of 416 mV.

| figure | value | bench |
|---|---|---|
| '1' after a write, tt | 1.152 V | boost |
| SN boost during a read at RBL 100 mV, tt | 99 mV | boost |
| read current, boosted cell, RBL 100 mV, RWL 1.19 V | 47.3 uA | boost |
| read current, conventional cell, same devices | 33.4 uA | boost |
| ratio | 1.41 | boost |
| '1' at ff_hot after 0, 5, 10, 20 and 40 us of hold | 1.269, 1.062, 0.963, 0.853 and 0.739 V | droop |


## Reference and trim

RBLD carries the reference cell, whose storage gate sits at VDUM, fifteen idle read devices and wire that match RBL. The reference cell is built from four cell-size MS and four cell-size MR, two in series and two in parallel as separate instances, so it keeps the cell's current and halves its threshold sigma (design/gc3t_dummy.spice). VDUM comes from eight taps of an rhigh ladder on the bench's copy of VDD, at 0.492 to 0.751 of VDD in steps of 3.7% (benches/vdum_ladder.spice), so a held code follows the supply. One code moves RBLD by about 40 mV at ff and 1.32 V.

For each process corner the trim search (trim/trim_search.tcl) writes a '1' into row 0 and a '0' into row 1 of one extracted column at 27 C and that corner's own supply, reads the '0' at once and the '1' after 20 us of hold with WBL low, and keeps the code with the larger worse margin. The trim runs at reltol=1e-4 and chgtol=1e-16, within 1.5 mV of a run at 1e-5. The table, trim/vdum_trim.txt, is written by trim/write_table.tcl and compared with a fresh search in every sign-off run. The margins of every code, '0' / '1' after 20 us in mV, from the `make trim` run that wrote the table of commit 595133b (extracted column):

| process | supply | code 0 | code 1 | code 2 | code 3 | code 4 | code 5 | code 6 | code 7 | chosen |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.20 V | 185 / 464 | 217 / 432 | 250 / 398 | 284 / 364 | **320 / 328** | 356 / 292 | 392 / 255 | 428 / 219 | 4 |
| ss | 1.08 V | 98 / 412 | 118 / 391 | 143 / 366 | 170 / 339 | 199 / 310 | 230 / 280 | **262 / 250** | 295 / 218 | 6 |
| ff | 1.32 V | 280 / 368 | **319 / 329** | 358 / 289 | 398 / 248 | 438 / 207 | 479 / 166 | 519 / 124 | 560 / 83 | 1 |
| sf | 1.08 V | 123 / 417 | 148 / 392 | 175 / 366 | 203 / 337 | 233 / 307 | **264 / 276** | 295 / 245 | 327 / 213 | 5 |
| fs | 1.08 V | 168 / 398 | 196 / 370 | 226 / 340 | 256 / 309 | **287 / 278** | 319 / 246 | 351 / 214 | 383 / 181 | 4 |

Every chosen code leads the next best by at least 19.6 mV and has a code to spare at each end of the ladder. Because the choice is made at 27 C, where a '1' droops far less than at 85 C, the ff code leaves about 330 mV of '0' margin unused at ff_hot.

## Column layout

The column is drawn by one Magic script, layout/column.tcl, which places the kit's device generators and draws the wires. `make layout` writes build/layout/column.gds, and `make column` checks it with the kit's DRC deck, matches it with netgen, extracts its capacitance and simulates the access bench on the extracted netlist.

![column layout](column_layout.png)

The picture shows the column on its side, the array on the left (doc/plots/column_layout.py, rendered from build/layout/column.gds of commit de6dbb6).

| item | value |
|---|---|
| cell pitch | 3.4 um, set by the TopMetal1 over each MIM and its space to the next cell |
| column width | 8.0 um, set by the sense amplifier's pairs and their end dummies |
| column height | 118.6 um: array 54.4 um, reference row 3.4 um, periphery 60.8 um |
| area | 986.5 um2 (column.area_um2) |
| wiring | 220.8 fF (column.wiring_fF) |
| RBL, RBLD, WBL wire | 21.2, 21.0 and 21.5 fF |
| RWL, WWL, RWLD wire | 2.5, 2.2 and 3.9 fF a column |

One bit cell is drawn once and placed sixteen times. The MIM sits above the cell's devices with VSS on its Metal5 bottom plate. WBL, RBL and RBLD run the column on Metal2 with VSS lanes between them, in the order WBL, VSS, RBL, VSS, RBLD, VSS, so RBL is shielded from WBL. The fifteen idle read devices on RBLD sit at the array pitch beside the cells, and the reference cell has its own row at the same pitch. The sense amplifier's input pair and latch pairs are placed mirror-symmetric about the column's centre line, with a dummy at each end. RWL, WWL and the global inputs PRE, SEN, WB and WLE cross the column on Metal3, so sixteen columns abut, and three columns placed at an 8.0 um pitch pass DRC. The select inverters sit next to the devices they drive, and WBL runs on Metal5 through the periphery, to keep the wires that switch in every cycle short. Antenna and density rules are not checked.

## How the benches measure

Every bench powers up from an all-zero start with its supplies ramped in 15 ns, runs idle cycles and a conditioning read, and places SE 5.0 ns after the RWL 50% point that a short pre-run of the same netlist measured at that corner and sample. Inputs come through kit buffers (row selects of the column benches through 2 kOhm), the macro's inputs change 1 ns after the rising edge, outputs carry a kit buffer and 10 fF, and VDUM comes from the ladder with the code that trim/vdum_trim.txt gives for the corner's process. The column benches play the control's phases with its latest read select over the corners (1.64 ns, ss_cold) and its narrowest write window (3.45 ns, fs_hot), and load the rows with the wire and gates of the columns they do not simulate. All long runs use loosened tolerances, and the macro runs a 0.3 ns largest step (doc/failures.md, "Loose tolerances in the macro").

| bench | what it does |
|---|---|
| pattern | Whole macro. Checkerboard written to all 16 rows and read back with writeback, then for each row the inverse written and read at once. Each of the 512 bit reads counts once when Q is within 10% of its rail at 9.5 ns, and once more when the bit's storage node holds a fresh level 19 ns into the cycle, after the writeback ('1' at least VDD - 0.15 V, '0' at most 0.1 V): 1024 checks. Odd rows are written with RE and WE both high. Row 0 starts from drooped levels ('1' near VDD - 0.4 V, '0' at 0.2 V), and the conditioning read must read it right and leave fresh levels (writeback_restore and writeback_read). The bench also prints the lowest '1' and the highest '0' of those storage levels, which show a mismatch sample's effect beside the counts. |
| differential | Two columns, one holding '1' and the other '0' in all 16 rows, both written by one WWL pulse per row and read row by row without writeback. RBL - RBLD at SE, worse of the two values, and Q checked on the same reads. |
| access | One column, alternating '1' and '0' reads, RWL 50% to Q 50% on reads where Q changes. |
| retention | Two columns hold all '1' (WBL low) and all '0' (WBL high), read without writeback at 20, 25, 31, 38, 47, 58, 72, 90, 112, 140, 175 and 218 us after the write. The figure is the last hold at which all 32 reads were right, 0 if the first fails, and the bench prints the worst '1' margin at 20 us. |
| current | Whole macro, eight read-writeback cycles of checkerboard rows at 50 MHz, charge from VDD and VWH over those cycles. |
| boost | Boosted and conventional cell written through the real WWL driver, RWL ramped through a kit buffer with RBL held at 100 mV, currents 15 ns later. |
| control_timing | Control block alone with its row drivers and column loads, at 50%, 45% and 55% clock duty and on the first cycle after CLK was held high for 100 ns. |
| trim | The trim search at 27 C and each process corner's supply, compared with the table. |

## Results

The figures come from `.ci/run` on a clean clone of commit 0132b3d, unless a row names another run. "Extracted" means the drawn column's extracted netlist inside the bench (the whole macro, or one or two columns); the control, the row drivers and the cell and block benches are schematics with estimated wire loads.

| row | limit | figure | corners | view | bench |
|---|---|---|---|---|---|
| pattern_typical, pattern_corners | 1024 bits | 1024 at tt, ss_cold, ff_hot, sf_cold and fs_hot | all | extracted | pattern |
| read_access | at most 8 ns | 5.85 ns | ss_cold | extracted | access |
| retention | at least 20 us | 72 us in all 8 samples, worst '1' margin at 20 us 267.3 mV | ff_hot, 8 samples | extracted | retention |
| differential | at least 40 mV | 321.1 mV (tt), 230.9 mV (ss_cold), 338.5 mV (ff_hot), 238.5 mV (sf_cold) and 309.3 mV (fs_hot) | tt, ss_cold, ff_hot, sf_cold, fs_hot, 16 samples each | extracted | differential |
| sense_decisions (project) | no wrong decision | 0 in 80 samples | all | extracted | differential |
| boost_ratio | at least 1.3 | 1.41 | tt | schematic | boost |
| supply_current | at most 250 uA | 298.6 uA (283.6 from VDD, 15.1 from VWH), not met; 128 of 128 reads right | tt | extracted | current |
| trim_table (project) | fresh search equals the table | equal at every process | all, at 27 C | extracted | trim |
| droop (project) | at most 300 mV | 416 mV, not met | ff_hot | schematic | droop |
| writeback_restore, writeback_read (project) | 16 cells | 16 of 16 and 16 of 16 at every corner | all | extracted | pattern |
| pattern_low_voltage (stretch) | 1024 bits | 504, not met | tt at 0.9 V | extracted | pattern |
| retention_long (stretch) | at least 100 us | 72 us, not met | ff_hot, 8 samples | extracted | retention |
| control rows (project) | see signoff/ascgaincellbuffer.toml | see the control timing table above | all | schematic | control_timing |
| wwl_rise, wwl_fall, wwl_powerup, sense_amp_decisions, sense_amp_resolve (project) | see signoff/ascgaincellbuffer.toml | WWL rise at most 0.84 ns and fall at most 0.83 ns, WWL power-up peak at most 71 mV, no wrong decision and resolve at most 1.16 ns | all | schematic | wwl_driver, wwl_powerup, sense_amp |
| column DRC, LVS, read access alone (signoff/column.toml) | no error, a match, at most 8 ns | SIGNOFF PASS: no DRC error, LVS match, access 5.82 ns at ss_cold, the planted missing-strap fault caught | ss_cold | drawn column | drc, lvs, access |

With the drawn column the 0.9 V pattern, a stretch row that the schematic column met, reads 264 of 512 bits right and leaves 240 of 512 storage levels fresh after writeback (the lowest '1' at -72.5 mV, the highest '0' at 545.5 mV): the extracted bit lines carry 21 fF of wire against the 9 fF estimated before, plus the ladder and trim changes, and the cause was not analysed further. The supply current rose from 243 uA on the schematic to 350.7 uA on the first drawn column, and 298.5 uA after its periphery was compacted (doc/failures.md).

## Corners, mismatch and crossed corners

`make corners` runs the pattern at the five corners and at 0.9 V, as the sign-off does, and adds two fixed-seed mismatch samples each at tt and fs_hot (benches/corners.toml). Its run on commit 0132b3d (extracted columns, ten runs at once on 8 cores at the lowest priority beside a CI run, 2 hours 17 minutes) read every bit right in every mismatch sample:

| run | bits right | lowest '1' after writeback | highest '0' after writeback |
|---|---|---|---|
| tt | 1024 of 1024 | 1141.9 mV | -71.3 mV |
| tt, samples 1 and 2 | 1024 of 1024 in each | 1137.9 to 1138.8 mV | -69.8 mV |
| fs_hot | 1024 of 1024 | 1013.6 mV | -74.3 mV |
| fs_hot, samples 1 and 2 | 1024 of 1024 in each | 1013.5 to 1014.5 mV | -73.3 to -72.9 mV |
| ss_cold | 1024 of 1024 | 1021.0 mV | -61.9 mV |
| ff_hot | 1024 of 1024 | 1255.7 mV | -81.0 mV |
| sf_cold | 1024 of 1024 | 1016.2 mV | -66.5 mV |
| tt at 0.9 V (stretch) | 504 of 1024 | -72.5 mV | 545.5 mV |

Writeback restored and read all 16 drooped cells in every run but the 0.9 V one. A first run on commit 20976ae gave the same counts, but signoff could not judge its mismatch row, since the bench then printed counts alone (doc/failures.md).

`make crossed` runs each block's shortest bench at seven crossings of process, supply, temperature and the passives' corners (benches/crossed_corners.toml).

| crossing | process | supply | temperature | passives |
|---|---|---|---|---|
| ss_hot | ss | 1.08 V | 85 C | wcs |
| ff_cold | ff | 1.08 V | -40 C | bcs |
| ff_hot_low | ff | 1.08 V | 85 C | bcs |
| sf_hot | sf | 1.08 V | 85 C | typical |
| fs_cold | fs | 1.08 V | -40 C | typical |
| ss_cold_bcs | ss | 1.08 V | -40 C | bcs |
| ff_hot_wcs | ff | 1.32 V | 85 C | wcs |

Results of `signoff sim benches/crossed_corners.toml` for the blocks' benches (schematics, except where a row says extracted):

| bench | result at the seven crossings |
|---|---|
| sense_amp | no wrong decision at 40 mV, resolve at most 1.10 ns (ss_cold_bcs) |
| wwl_driver | rise at most 0.83 ns and fall at most 0.96 ns (ss_hot) |
| wwl_powerup | WWL peak at most 79 mV (ss_cold_bcs) |
| droop | at most 399 mV (ff_hot_wcs), below the 416 mV of ff_hot |
| boost | ratio 1.35 to 1.53 |
| access | 5.38 to 5.85 ns, the slowest at ss_hot (at most 8 ns), extracted column |
| differential | 201.0 to 337.7 mV with no wrong decision, the smallest at ff_cold ('0' side, code 1), extracted columns, nominal devices |
| control_timing | every row met except the write window's width: 2.67 ns at ss_cold_bcs, 2.86 ns at ff_cold and 2.94 ns at fs_cold against 3 ns; end margin at least 2.23 ns (ss_hot, 55% duty), PRE margin at least 0.24 ns; WLE closes 49 ps and PRE rises 58 ps before WWL has fallen to 10% at ff_hot_wcs, and at least 0.15 ns after it elsewhere |

The narrow windows come from the timer: its RC end runs fast with bcs passives and at -40 C (probably because |VTP| is largest there, which lowers the sense inverter's threshold near VDD - |VTP|; the threshold itself was not simulated), while its gate-delayed start runs slow. The early WLE and PRE at ff_hot_wcs come from the same latch-end chain, whose delay cells run fast at 1.32 V while the WWL drivers discharge the extracted row wire. The write driver's latch keeps driving WBL after WLE closes, and PRE acts on the read bit lines alone, so by the circuits the written level is not cut short (no write was simulated at that crossing), but the order that the control is meant to keep is lost there. signoff/pending lists both. Every row above comes from `make crossed` on commit 20976ae (about 19 minutes on 4 cores); the access and differential rows use the extracted column and each crossing's process trim code, without mismatch samples. `make crossed` exits with an error because the width and droop rows are missed there.

## Retention sweep

`make retention TEMP=85` runs the retention bench at ff_hot over 8 samples, then sweeps each sample in 4 us steps between its last passing and first failing hold point and writes build/retention/record.txt. The record below comes from `make retention TEMP=85` on commit 20976ae, with the extracted columns (66 minutes for the 8 samples on 2 cores).

| sample | last passing hold | first failing hold | worst '1' margin at 20 us |
|---|---|---|---|
| 1 | 84 us | 88 us | 288.0 mV |
| 2 | 80 us | 84 us | 277.2 mV |
| 3 | 76 us | 80 us | 282.9 mV |
| 4 | 72 us | 76 us | 267.3 mV |
| 5 | 76 us | 80 us | 276.7 mV |
| 6 | 80 us | 84 us | 281.6 mV |
| 7 | 76 us | 80 us | 275.6 mV |
| 8 | 80 us | 84 us | 279.0 mV |

The worst sample reads right to 72 us and fails at 76 us, so the design target before drawing, 80 us for the worst of 8 samples, is missed by four samples (doc/failures.md). The row's own hold points give 72 us in every sample, well above the 20 us of the retention row.
