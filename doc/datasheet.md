# ascgaincellbuffer datasheet (draft)

ascgaincellbuffer stores 16 words of 16 bits in boosted 3T gain cells on IHP SG13G2. It reads a row with writeback, or writes a row, in every 20 ns cycle at 50 MHz. This draft covers the schematic design. Every figure names the signoff bench that made it and comes from the schematic with estimated wire loads, unless it says otherwise. No layout has been drawn or extracted, and no model exists yet.

## Ports

| port | direction | description |
|---|---|---|
| CLK | in | clock, 50 MHz, registers capture on the rising edge |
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

A, RE and WE are registered on every rising CLK edge. The data registers take D only when WE is high, through a kit clock gate, so DL keeps the last written word through reads and idle cycles and their clock draws no power there. In a read cycle the predischarge (PRE) is released, the selected RWL and the reference word line RWLD rise about 1 ns after the clock (1.6 ns at ss_cold), and the bit line RBL of a '1' climbs to 0.6 to 1.0 V while a '0' stays near 0.05 V. The reference line RBLD settles in between. SE, gated inside the macro by the registered RE, fires the sense amplifiers 5.0 ns after RWL 50%, and an SR latch holds Q when SE falls with CLK. RWL falls about 1 ns after CLK. The write phase is a self-timed window that opens about 0.7 ns after RSEL has fallen and closes at least 2 ns before the next rising edge. Three dlygate4sd3 cells set its start, so that it follows the RWL fall over the corners, and an RC delay from the start (40 kOhm rppd and 190 fF MIM) sets its end. In it the write driver's latch opens (WLE), WBL takes the sense data (writeback) or D (write), and WWL rises to VWH. PRE returns after WWL has fallen, and WLE closes about 1 ns after the window, so the latch never closes on an open row.

A read cycle with writeback at tt (times in ns after the rising clock edge):

```
time     0  0.7 1.1      6.2  10  11.1 11.8  15.8 16.1 17  20
CLK      _/~~~~~~~~~~~~~~~~~~~~~\_________________________/~~
PRE      ~~~\______________________________________/~~~~~~~~~
RWL      _____/~~~~~~~~~~~~~~~~~~~~~~\________________________
SE/SEN   _______________/~~~~~~\______________________________
Q        xxxxxxxxxxxxxxxxx=====valid until the next read=========
WLE      ________________________________/~~~~~~~~~~~~~\______
WBL      ================================x===Q=================
WWL      _________________________________/~~~~~~\____________
```

A write cycle is the same without RWL, SEN and PRE release, and with D in place of Q on WBL.

| event | tt | slowest corner |
|---|---|---|
| CLK rise to RSEL 50% | 0.96 ns | 1.59 ns (ss_cold) |
| PRE below 10% ahead of RSEL 50% | 0.29 ns | 0.21 ns (ff_hot, least) |
| RSEL falling to WSEL rising | 0.68 ns | 0.65 ns (ff_hot, least) |
| WSEL width | 4.04 ns | 3.52 ns (ff_hot, least) |
| WSEL falling to next CLK rise | 4.33 ns | 2.50 ns (ss_cold, least) |
| WWL rise to 90% of VWH | 0.47 ns | 0.91 ns (ss_cold) |

WLE falls 0.94 ns after WSEL at tt, 0.77 ns at ff_hot and 1.26 ns at ss_cold (control_timing runs with three added measures, not a row), which is 0.1 to 0.3 ns after WWL has fallen to 10% of VWH in the WWL-driver bench at the same corners. That margin is thin, and a later change to the control should keep it.

The control figures come from benches/control_timing.sp and the WWL figure from benches/wwl_driver.sp, at the five corners.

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

VDUM comes from eight taps of an rhigh ladder on the bench's copy of VDD, at 0.606 to 0.698 of VDD in steps of 1.31% (benches/vdum_ladder.spice). One code moves RBLD by 12 to 16 mV. The trim search (trim/trim_search.tcl) writes a '1' and a '0' into one column at 27 C and the process corner's own supply, reads both at every code, and keeps the code with the larger worse margin. The table, trim/vdum_trim.txt, is written by trim/write_table.tcl and compared with a fresh search in every sign-off run.

| process | supply | code | worse margin |
|---|---|---|---|
| tt | 1.20 V | 4 | 378 mV |
| ss | 1.08 V | 7 | 290 mV |
| ff | 1.32 V | 1 | 464 mV |
| sf | 1.08 V | 6 | 307 mV |
| fs | 1.08 V | 4 | 337 mV |

The ss optimum lies at the top of the ladder. At tt, codes 3 and 4 are within 4 mV of each other.

## How the benches measure

Every bench powers up from an all-zero start with its supplies ramped in 15 ns, runs idle cycles and a conditioning read, and places SE 5.0 ns after the RWL 50% point that a short pre-run of the same netlist measured at that corner and sample. Inputs come through kit buffers (row selects of the column benches through 2 kOhm), the macro's inputs change 1 ns after the rising edge, outputs carry a kit buffer and 10 fF, and VDUM comes from the ladder with the code that trim/vdum_trim.txt gives for the corner's process. All long runs use loosened tolerances, and the macro runs a 0.3 ns largest step (doc/failures.md, "Loose tolerances in the macro").

| bench | what it does |
|---|---|
| pattern | Whole macro. Checkerboard written to all 16 rows and read back with writeback, then for each row the inverse written and read at once. Each of the 512 bit reads counts once when Q is within 10% of its rail at 9.5 ns, and once more when the bit's storage node holds a fresh level 19 ns into the cycle, after the writeback ('1' at least VDD - 0.15 V, '0' at most 0.1 V): 1024 checks. Odd rows are written with RE and WE both high. Row 0 starts from drooped levels ('1' near VDD - 0.4 V, '0' at 0.2 V), and the conditioning read must read it right and leave fresh levels (writeback_restore and writeback_read). |
| differential | Two columns, one holding '1' and the other '0' in all 16 rows, both written by one WWL pulse per row and read row by row without writeback. RBL - RBLD at SE, worse of the two values, and Q checked on the same reads. |
| access | One column, alternating '1' and '0' reads, RWL 50% to Q 50% on reads where Q changes. |
| retention | Two columns hold all '1' (WBL low) and all '0' (WBL high), read without writeback 20, 50, 100 and 210 us after the write. The figure is the last hold at which all 32 reads were right, 0 if the first fails. |
| current | Whole macro, eight read-writeback cycles at 50 MHz, charge from VDD and VWH over those cycles. |
| boost | Boosted and conventional cell written through the real WWL driver, RWL ramped through a kit buffer with RBL held at 100 mV, currents 15 ns later. |
| trim | The trim search at 27 C and each process corner's supply, compared with the table. |

## Results so far

Schematic only. The column, cell and block figures come from the sign-off run of `make check` on a clean clone (README.md names it), the pattern and current figures from `signoff sim` runs of those benches with the macro's final tolerances.

| row | limit | figure | corners | bench |
|---|---|---|---|---|
| pattern_typical, pattern_corners | 1024 bits | 1024 at tt, ss_cold, ff_hot, sf_cold and fs_hot | all | pattern |
| read_access | at most 8 ns | 5.67 ns | ss_cold | access |
| retention | at least 20 us | 20 us (hold points 20, 50, 100 and 210 us; 4 of 8 samples lose every '1' at 50 us) | ff_hot, 8 samples | retention |
| differential | at least 40 mV | 343, 222, 434, 251 and 302 mV | tt, ss_cold, ff_hot, sf_cold, fs_hot, 16 samples each | differential |
| sense_decisions (project) | no wrong decision | 0 in 80 samples | all | differential |
| boost_ratio | at least 1.3 | 1.41 | tt | boost |
| supply_current | at most 250 uA | 243 uA (230 from VDD, 13 from VWH) | tt | current |
| trim_table (project) | fresh search equals the table | equal | all, at 27 C | trim |
| droop (project) | at most 300 mV | 416 mV, not met | ff_hot | droop |
| pattern_low_voltage (stretch) | 1024 bits | 1024 | tt at 0.9 V | pattern |
| retention_long (stretch) | at least 100 us | 20 us, not met | ff_hot, 8 samples | retention |
| writeback_restore, writeback_read (project) | 16 cells | 16 of 16 and 16 of 16 at every corner | all | pattern |
| wwl_rise, wwl_fall (project) | at most 1.5 ns | 0.91 and 0.94 ns worst | all | wwl_driver |
| wwl_powerup (project) | at most 0.3 V | 0.067 V worst | all | wwl_powerup |
| sense_amp_decisions, sense_amp_resolve (project) | none, at most 1.5 ns | 0, 1.16 ns worst | all | sense_amp |
| control rows (project) | see signoff/ascgaincellbuffer.toml | WSEL ends 2.50 ns before the clock at ss_cold, is at least 3.52 ns wide (ff_hot), PRE leads RSEL by 0.21 ns at ff_hot | all | control_timing |

The sense amplifier's offset, about 6.6 mV sigma at tt, comes from a 16-sample run of its own bench during design, not from the sign-off run.

## Run times

See README.md.
