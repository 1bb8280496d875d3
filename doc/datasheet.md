# ascgaincellbuffer datasheet

ascgaincellbuffer stores 16 words of 16 bits in boosted 3T gain cells on IHP SG13G2, for the line buffer of a CMOS image sensor. It reads a row with writeback, or writes a row, in every 20 ns cycle at 50 MHz, and a row must be read or written at least every 20 us to keep its data at the hottest corner. The macro comes with three views: the transistor-level circuit, whose column is drawn and extracted, a real-number SystemVerilog model for long records, and a refresh controller in SystemVerilog that keeps every row alive while a client reads and writes. Every figure below names the run that made it and says whether it comes from the extracted column, a schematic, the model or the logic.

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
| VDUM | in | reference-cell gate bias, one of eight taps of a ladder on VDD, from a source of at most 100 kOhm |
| VWH | supply | write word-line supply, 2.5 V |
| VDD, VSS | supply | 1.08 to 1.32 V, and ground |

## Operation

A, RE and WE are registered on every rising CLK edge. The data registers take D only when WE is high, through a kit clock gate, so DL keeps the last written word through reads and idle cycles. The row decoder is predecoded: the two low address bits select one of four lines, and each group of four selects is gated by its own phase line, so a phase edge moves one group line and four selects. In a read cycle the predischarge (PRE) is released, the selected RWL and the reference word line RWLD rise about 1 ns after the clock (1.6 ns at ss_cold), and the bit line RBL of a '1' climbs while a '0' stays near 0.05 V. The reference line RBLD settles in between. SE comes 5.0 ns after RWL 50%. Gated inside the macro by the registered RE, it fires the sense amplifiers through an and2 and a buf_4 that drive all sixteen columns, so SEN follows SE by 0.27 ns at tt (0.20 ns at ff_hot, 0.42 ns at ss_cold, from the model bench's column runs of `make model` on commit c0c3669), and an SR latch holds Q.

The read phase ends one gate after CLK falls, and RWL falls with it. The write window opens once the read clock has fallen and closes on a timer that starts at the CLK fall: a 180 um rppd charges a 4 x 4 um MIM, and a long PMOS-heavy inverter senses it. An NMOS empties the MIM from the window's close to the next CLK fall, so every window starts from 0 V whatever the duty cycle or a clock stop before it. In the window the write driver's latch opens (WLE), WBL takes the sense data (writeback) or D (write), and WWL rises to VWH. WLE closes a buffer and three dlygate4sd3 after the window, once WWL is low, and PRE returns a dlygate4sd1 after WLE.

A read cycle with writeback at tt (times in ns after the rising clock edge):

```
time     0  0.7 1.0      6.0  10  10.3 10.7  15.6 16.0 16.1 20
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

![read cycle](read_cycle.png)

Two reads of one extracted column at tt, a '1' from row 0 and then a '0' from row 1 (doc/plots/read_cycle.py, from the waveforms that the access bench writes into its run folder, `signoff sim signoff/ascgaincellbuffer.toml access --corner tt` on the bench of commit 7cadc45 with the waveform output added). RBL of the '1' climbs to about 0.75 V and RBLD settles near 0.37 V; SEN fires 5.0 ns after RWL 50%, and Q follows 0.38 ns later for the '1' and 0.53 ns later for the '0'.

| event | tt | worst corner |
|---|---|---|
| CLK rise to RSEL 50% | 1.02 ns | 1.673 ns (ss_cold, latest) |
| RWL at 10% to WWL at 10% of VWH | 0.62 ns | 0.418 ns (ff_hot, least) |
| WSEL width, narrowest of the four cases | 4.04 ns | 3.825 ns (ff_hot, least) |
| WSEL falling to the next CLK rise, worst of the four cases | 4.15 ns | 3.143 ns (ss_cold, least) |
| PRE below 10% ahead of RSEL 50% | 0.35 ns | 0.261 ns (ff_hot, least) |
| WLE rising ahead of WSEL | 0.17 ns | 0.138 ns (ff_hot, least) |
| WLE falling after WWL at 10% of VWH | 0.30 ns | 0.232 ns (ff_hot, least) |
| PRE returning after WWL at 10% of VWH | 0.42 ns | 0.310 ns (ff_hot, least) |
| PRE back above 10% to the next CLK rise | 2.95 ns | 1.528 ns (ss_cold, least) |
| PRE above 90% from a write window to the next read's release | 3.19 ns | 1.926 ns (ss_cold, least) |

The four cases are a running clock at 50%, 45% and 55% duty and the first cycle after CLK was held high for 100 ns, so the clock's duty may lie anywhere from 45 to 55% and the clock may stop at any time. The figures come from `signoff sim signoff/ascgaincellbuffer.toml control_timing` at the five corners on the control of commit aae7d5a (control schematic, with the row drivers and lumped row and column loads taken from the extracted column). WLE must close after WWL is low, so the write driver's latch never closes on an open row, and PRE must return after that and early enough to clear the bit lines before the next read: one predischarge NMOS clears 40 fF from VDD to 10 mV in 0.7 ns. The project rows control_wle_after_wwl, control_pre_after_wwl (both at least 0.1 ns) and control_predischarge (at least 1 ns) hold this order at every corner.

The column benches play fixed phases (How the benches measure, below): a read select at 1.64 ns, 33 ps ahead of the control's latest, which moves RWL and SE with it, since SE is placed on the measured RWL; a write window from 11.8 ns and 3.45 ns long, later and narrower than the control's at every corner; and WLE closing 0.69 ns after WSEL, earlier than the control's 0.91 ns at ff_hot.

## Refresh

A stored '1' droops in hold, fastest at ff_hot, so every row must be read with writeback, or written, within the retention of the specification: 20 us at fast process, 1.32 V and 85 C. A read cycle of a row refreshes it, and so does a write. The macro itself has no timer. rtl/refresh_controller.sv is a synthesizable controller that sits between the client and the macro, walks a row counter at a programmable interval and inserts read-with-writeback cycles between the client's accesses.

| port | direction | width | description |
|---|---|---|---|
| clk | in | 1 | the macro's CLK, 50 MHz |
| rst_n | in | 1 | asynchronous reset, active low |
| refresh_interval | in | 6 | clock cycles between refresh requests, 1 to 62 (0 acts as 1) |
| request_valid | in | 1 | the client presents a read or a write |
| request_write | in | 1 | 1 for a line write, 0 for a read |
| request_row | in | 4 | row |
| request_data | in | 16 | word to write |
| read_ready | out | 1 | a read is taken at the rising edge while this is high |
| write_ready | out | 1 | a write is taken at the rising edge while this is high |
| response_valid | out | 1 | one-cycle pulse with the read word, two cycles after the read was taken |
| response_data | out | 16 | read word |
| A, RE, WE, D | out | 4, 1, 1, 16 | registered command to the macro |
| Q | in | 16 | the macro's read data |

Every refresh_interval cycles the controller requests a refresh of the row that its counter points at. Client requests go first, but a refresh waits behind them for at most three cycles and then takes the next cycle. A client read or write of the row that is due counts as its refresh, and the counter moves on without an extra cycle. A write that meets a forced refresh is taken into a one-entry holding register and written in the next cycle, so write_ready stays high unless the register is full while a refresh is forced, and a write is never lost. A read that cannot go is stalled by read_ready, which is low while a write is held or a refresh is forced. Both ready outputs come from flip-flops alone, with no path from the request inputs. The interval counter runs on while a refresh waits, so waits never add up.

A row comes round again after at most 16 requests, and its refresh can slip by three cycles, so 16 x interval + 3 cycles must stay within the 1000 cycles of 20 us. The longest interval is therefore 62 cycles (995 cycles, 19.9 us between two refreshes of a row), and that holds at every corner because it uses the specification's retention rather than the model's. At 62 the refresh takes one cycle in 62, 1.6% of the bandwidth.

The controller's testbench (tb/refresh_tb.sv, `make refresh`) runs it around the real-number model in Icarus with a scoreboard of every word. It runs March C- over all rows, 20,000 random requests, a 30 us burst of reads only and one of writes only, back-to-back writes to the row that is due, and a stretch of three retention times in which rows 8 to 15 are kept by refresh alone. It runs once with the tt parameters at an interval of 5, so refreshes meet traffic often, and once with the ff_hot parameters at the longest interval. It counts as a failure every read that does not return the last written word, every row that goes longer than the model's retention or than 16 x interval + 3 cycles without a refresh, read or write, every request stalled for more than 8 cycles, every write lost or reordered on its way to the macro, and any unknown value on an output after reset. A reset test (tb/refresh_reset_tb.sv) counts the output bits that are X or Z during and after reset.

The controller goes through the kit's stock OpenROAD flow (flow/refresh_flow.tcl, flow/config.mk) from synthesis to a routed layout, repaired at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners at once, with a 5% derate on cell and net delays. After the flow the script times the final layout with its extracted parasitics, one corner at a time, and reads the router's violation count. The client's inputs and every output get 30% of the 20 ns period, Q from the macro gets half of it, since it settles about 8 ns after the edge at ss_cold, and A, RE, WE and D are held 0.4 ns past the edge for the macro's clocked input registers.

| figure | value |
|---|---|
| cells | 507, of them 75 flip-flops and 66 hold buffers |
| core area | 17,908 um2 at 35% utilisation |
| worst setup slack, slow corner | 9.209 ns, Q[14] into the read-data register |
| worst hold slack, fast corner | 0.118 ns |
| detailed-route violations | 0 |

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
| highest boosted storage node | not stated | 1.444 V at ff_hot (1.32 V), 1.275 V at tt | a fresh '1' is lifted by RWL in every read, so its storage gate and the MIM see up to about 0.2 V above the written level; the figure is the highest storage node of a freshly written '1' during its read in the extracted column (sn_boosted_peak_v of the model bench) |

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

RBLD carries the reference cell, whose storage gate sits at VDUM, fifteen idle read devices and wire that match RBL. The reference cell is built from four cell-size MS and four cell-size MR, two in series and two in parallel as separate instances, so it keeps the cell's current and halves its threshold sigma (design/gc3t_dummy.spice). VDUM comes from eight taps of an rhigh ladder on the bench's copy of VDD, at 0.485 to 0.744 of VDD in steps of 3.7% (benches/vdum_ladder.spice), so a held code follows the supply. One code moves RBLD by about 40 mV at ff and 1.32 V.

### VDUM pin

All sixteen reference cells hang on VDUM, and every read couples RWLD's rise through their storage gates into it. The macro therefore holds its own decoupling, a 45 x 45 um MIM (about 3 pF) from VDUM to VSS, placed above the row drivers and the control, which wire on the lower metals. Behind a ladder tap of about 30 kOhm, VDUM rises by at most 16.1 mV from just before a read to its SEN (vdum_kick, at most 20 mV), and the column benches carry the same MIM, so they see the same kick.

| corner | VDUM rise at SEN, largest over the pattern's reads | mean current into the macro in read-after-write cycles |
|---|---|---|
| tt | 13.6 mV | 12.1 nA |
| ss_cold | 9.8 mV | 8.1 nA |
| ff_hot | 16.1 mV | 14.1 nA |
| sf_cold | 10.7 mV | 9.1 nA |
| fs_hot | 12.9 mV | 11.7 nA |
| tt at 0.9 V | 8.1 mV | 6.5 nA |

The figures come from the pattern runs of `.ci/run` on commit 484661d (whole macro, extracted columns, VDUM from the trimmed tap). The source feeding the pin must stay at or below 100 kOhm. That limit is an estimate from these runs and was not simulated as such. The mean current of 14.1 nA then lowers VDUM by at most 1.4 mV in continuous operation (0.4 mV behind the ladder's own 30 kOhm). The kick is set by the MIM's share of the coupled charge, because the source returns only about 5% of it in the 5 ns from RWLD to SEN (time constant 90 ns behind 30 kOhm), so a weaker source adds at most about 1 mV to it. After power-up VDUM needs about 7RC to come within 1 mV of its tap, 0.6 us behind 30 kOhm and 2.1 us behind 100 kOhm, before the first read.

The column benches give the reference line the macro's surroundings: the other columns' reference cells on VDUM and RWLD, with their RBLD loads (predischarge, idle read devices, sense-amplifier inputs and wire), their SEN loads and the macro's MIM. RBLD at SEN then agrees between the access bench (one extracted column) and the pattern bench (the whole macro) within 4 mV at every corner (`.ci/run` on commit 484661d, mean over each bench's reads):

| corner | access bench | pattern bench, column 0 (range over its reads) |
|---|---|---|
| tt | 369.1 mV | 366.3 mV (362.5 to 371.3) |
| ss_cold | 285.6 mV | 285.2 mV (282.3 to 288.7) |
| ff_hot | 384.2 mV | 383.5 mV (378.2 to 389.4) |
| sf_cold | 282.8 mV | 278.8 mV (275.9 to 282.6) |
| fs_hot | 351.2 mV | 351.0 mV (347.1 to 356.1) |

For each process corner the trim search (trim/trim_search.tcl) writes a '1' into row 0 and a '0' into row 1 of one extracted column at 27 C and that corner's own supply, reads the '0' at once and the '1' after 20 us of hold with WBL low, and keeps the code with the larger worse margin. The trim runs at reltol=1e-4 and chgtol=1e-16, within 1.5 mV of a run at 1e-5. The table, trim/vdum_trim.txt, is written by trim/write_table.tcl and compared with a fresh search in every sign-off run. The margins of every code, '0' / '1' after 20 us in mV, from the `make trim` run that wrote the table of commit c0c3669 (extracted column, the macro's reference surroundings):

| process | supply | code 0 | code 1 | code 2 | code 3 | code 4 | code 5 | code 6 | code 7 | chosen |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.20 V | 187 / 469 | 220 / 436 | 254 / 402 | 289 / 366 | **324 / 330** | 360 / 293 | 397 / 256 | 433 / 218 | 4 |
| ss | 1.08 V | 105 / 420 | 128 / 398 | 154 / 373 | 182 / 345 | 211 / 315 | 241 / 285 | **272 / 253** | 303 / 221 | 6 |
| ff | 1.32 V | 281 / 370 | **320 / 330** | 360 / 288 | 401 / 247 | 442 / 205 | 483 / 162 | 524 / 120 | 566 / 78 | 1 |
| sf | 1.08 V | 124 / 423 | 150 / 398 | 177 / 370 | 206 / 341 | 237 / 310 | **268 / 279** | 299 / 247 | 331 / 214 | 5 |
| fs | 1.08 V | 171 / 404 | 200 / 375 | 230 / 344 | 261 / 313 | **292 / 280** | 324 / 248 | 356 / 214 | 389 / 181 | 4 |

Every chosen code leads the next best by at least 11.9 mV (ss) and has a code to spare at each end of the ladder. Because the choice is made at 27 C, where a '1' droops far less than at 85 C, the ff code leaves about 330 mV of '0' margin unused at ff_hot.

![trim margins](trim_margins.png)

The margins of every code at each process corner, with the chosen code marked (doc/plots/trim_margins.py, from the trim runs of `.ci/run` on commit 484661d, extracted column, within 1 mV of the table above).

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

## Model

model/ascgaincellbuffer.sv is a real-number model of the macro with its ports, in which VDD, VWH, VDUM and VSS are real inputs. It runs a long record in seconds, where the whole macro on transistors takes about an hour for 67 cycles (1.3 us), and the refresh controller's testbench runs on it.

Each cell holds a real storage level. A write or a writeback sets it to the corner's fresh level of its bit when the write window closes. In hold it moves as S(t) = S(0) - slope x ln(1 + t / knee), with WBL at the opposite level throughout: the storage gate's tunnelling grows exponentially with its voltage, so a '1' falls quickly at first and ever more slowly. A read turns the held level into the RBL level at SE through the column's read points, linearly between them, and compares it with RBLD. The read points come from reads of the extracted column, so they carry the lift that RWL gives a stored '1'. The bit is returned while the two differ by at least 40 mV, the specification's differential limit, and X inside that band, and Q follows SE by the sense time of the value read. The read access is therefore (SE - RWL 50%) plus the sense time. RE and WE together is a write. Q is X when SE rises more than 0.5 ns ahead of the corner's placement, and when VDD, VWH or VDUM differ from those of the parameter set by more than 20, 50 or 10 mV.

The parameters come from the model bench, benches/model.tcl, which runs three block simulations at the corner and then the model:

| simulation | view | gives |
|---|---|---|
| a '1' with WBL low and a '0' with WBL high, written through the WWL driver and held, SN at 0, 1, 5, 10, 20 and 40 us | cell schematic | slope and knee of each value, fitted on 0, 20 and 40 us, and the fit's largest error |
| a '1' and a '0' read alternately as in the access bench, then five rows preset to storage levels between them and read without writeback | extracted column | RBL and RBLD at SE against the storage level, the fresh levels, the RWL and SE times, the write-window end, the transistors' access and the highest boosted storage node |
| the sense amplifier with the write driver on Q, its bit lines carrying the extracted wire capacitance, sixteen idle read devices and the predischarge, deciding each value after the other at the column's levels | schematic with extracted wire loads | sense time of each value, SEN 50% to Q 50% |
| the model in Icarus (tb/model_tb.sv) | model | access on reads where Q changes, and retention: holds with the clock stopped, in 1 us steps to the first failure and then in 0.1 us steps |

| corner | model access | transistors' access | error | sense time '1' / '0' | '1' droop at the start of hold | '1' droop fit error | model retention |
|---|---|---|---|---|---|---|---|
| tt | 5.408 ns | 5.527 ns | 2.15% | 0.299 / 0.408 ns | 7.1 mV/us | 0.3 mV | 210.5 us |
| ss_cold | 5.631 ns | 5.851 ns | 3.76% | 0.457 / 0.631 ns | 0.53 mV/us | 0.02 mV | 1274.1 us |
| ff_hot | 5.302 ns | 5.373 ns | 1.33% | 0.210 / 0.301 ns | 85.9 mV/us | 9.2 mV | 65.5 us |
| sf_cold | 5.504 ns | 5.636 ns | 2.34% | 0.357 / 0.504 ns | 1.1 mV/us | 0.1 mV | 745.7 us |
| fs_hot | 5.521 ns | 5.684 ns | 2.87% | 0.401 / 0.521 ns | 10.6 mV/us | 0.5 mV | 112.7 us |

The figures come from the model bench in `.ci/run` on commit aae7d5a (model against the extracted column). The model reads 0.07 to 0.22 ns fast at every corner. The lone amplifier's inputs are held still at SE, while in the column the bit line is still moving, which is the likely cause; it was not analysed further. Its retention at ff_hot, 65.5 us, is shorter than the 72 to 84 us that the extracted column keeps over eight mismatch samples (Retention sweep below), since the model waits for the 40 mV band where the transistors still decide right below it, and the lone cell's schematic droops a little faster than the drawn one.

`make model` runs the bench at every corner and copies the parameters to model/params/CORNER.txt, which are committed; every sign-off run compares a fresh set with them (model_parameters). To use the model:

```
iverilog -g2012 -o run.vvp my_testbench.sv model/ascgaincellbuffer.sv
vvp -n run.vvp +params=model/params/ff_hot.txt
```

The testbench drives VDD, VWH and VDUM with the parameter set's own dut.vdd_v, dut.vwh_v and dut.vdum_v, VSS with 0, and SE dut.t_rwl_ns + dut.se_after_rwl_ns after each rising CLK (tb/model_tb.sv shows it). dut.retention_us gives the model's retention at that corner.

With the planted fault that draws MW as sg13_lv_nmos, in the layout script and the schematic alike, the model bench at ff_hot gives a '1' droop of 4.2 x 10^6 mV/us at the start of hold against 86 mV/us, and a retention of 0 us, so model_retention fails (`signoff sim` of the model bench at ff_hot on a patched copy of the working tree before commit f623446, and the faults check of `.ci/run` on commit aae7d5a).

## How the benches measure

Every bench powers up from an all-zero start with its supplies ramped in 15 ns, runs idle cycles and a conditioning read, and places SE 5.0 ns after the RWL 50% point that a short pre-run of the same netlist measured at that corner and sample. Inputs come through kit buffers (row selects of the column benches through 2 kOhm), the macro's inputs change 1 ns after the rising edge, outputs carry a kit buffer and 10 fF, and VDUM comes from the ladder with the code that trim/vdum_trim.txt gives for the corner's process. The ladder is on from the start, and two short pre-runs of the same netlist set VDUM's start so that it sits at its settled level once the supplies are up; every column and macro bench prints VDUM's distance from that level at its first read (at most 0.37 mV in the CI run of commit 4ef4cd2, against the 1 mV of the vdum_settled rows). The column benches play the control's phases with its latest read select over the corners (1.64 ns, ss_cold) and its narrowest write window (3.45 ns, fs_hot). They load the rows with the wire and gates of the columns they do not simulate, and VDUM, RWLD and SEN with those columns' reference lines and sense amplifiers, and they carry the macro's VDUM decoupling. SE reaches SEN through the control's own sense gate and driver (an and2_1 and a buf_4 with sixteen columns' load), as in the macro, so the read access includes the SE-to-SEN delay. All long runs use loosened tolerances, and the macro runs a 0.3 ns largest step (doc/failures.md, "Loose tolerances in the macro").

| bench | what it does |
|---|---|
| pattern | Whole macro. Checkerboard written to all 16 rows and read back with writeback, then for each row the inverse written and read at once. Each of the 512 bit reads counts once when Q is within 10% of its rail at 9.5 ns, and once more when the bit's storage node holds a fresh level 19 ns into the cycle, after the writeback ('1' at least VDD - 0.15 V, '0' at most 0.1 V): 1024 checks. Odd rows are written with RE and WE both high. Row 0 starts from drooped levels ('1' near VDD - 0.4 V, '0' at 0.2 V), and the conditioning read must read it right and leave fresh levels (writeback_restore and writeback_read). The bench also prints the lowest '1' and the highest '0' of those storage levels, which show a mismatch sample's effect beside the counts, and VDUM's rise from before each read to its SEN, RBLD of column 0 at SEN and the mean current into VDUM. |
| differential | Two columns, one holding '1' and the other '0' in all 16 rows, both written by one WWL pulse per row and read row by row without writeback. RBL - RBLD at SE, worse of the two values, and Q checked on the same reads. |
| access | One column, alternating '1' and '0' reads, RWL 50% to Q 50% on reads where Q changes. It also prints RBLD at SEN. |
| retention | Two columns hold all '1' (WBL low) and all '0' (WBL high), read without writeback at 20, 25, 31, 38, 47, 58, 72, 90, 112, 140, 175 and 218 us after the write. The figure is the last hold at which all 32 reads were right, 0 if the first fails, and the bench prints the worst '1' margin at 20 us. |
| current | Whole macro, eight read-writeback cycles of checkerboard rows at 50 MHz, charge from VDD and VWH over those cycles. A copy of the top netlist in the run folder gives each block its own VDD pin, and each pin its own source with the same ramp, so the bench prints each block's current beside the total. |
| boost | Boosted and conventional cell written through the real WWL driver, RWL ramped through a kit buffer with RBL held at 100 mV, currents 15 ns later. |
| control_timing | Control block alone with its row drivers and column loads, at 50%, 45% and 55% clock duty and on the first cycle after CLK was held high for 100 ns. |
| trim | The trim search at 27 C and each process corner's supply, compared with the table. |
| model | Cell hold, column read and sense amplifier at the corner, the model's parameters, then the model in Icarus (see Model). |
| refresh_bench, refresh_reset | The refresh controller around the model in Icarus, and its reset test (see Refresh). |
| refresh_flow | The refresh controller through the stock OpenROAD flow, timed at the slow and fast Liberty corners (see Refresh). |

## Results

The figures come from `.ci/run` on a clean clone of commit 4ef4cd2 (96.1 minutes, SIGNOFF OPEN for the macro with supply_current, droop and the two writeback rows open, SIGNOFF PASS for the drawn column, all four planted faults caught), unless a row names another run. The VDUM pin's tables and the supply current by block come from the run of commit 484661d, as they say. That earlier run ended in SIGNOFF FAIL, because one differential sample at sf_cold stopped with "timestep too small" at the used ladder tap during the power-up ramp (the tap got a MIM of its own in commit f131f88) and the writeback rows were not yet on signoff/pending. "Extracted" means the drawn column's extracted netlist inside the bench (the whole macro, or one or two columns); the control, the row drivers and the cell and block benches are schematics with estimated wire loads.

| row | limit | figure | corners | view | bench |
|---|---|---|---|---|---|
| pattern_typical, pattern_corners | 1024 bits | 1024 at tt, ss_cold, ff_hot, sf_cold and fs_hot | all | extracted | pattern |
| read_access | at most 8 ns | 6.371 ns, SE-to-SEN delay included | ss_cold | extracted | access |
| retention | at least 20 us | 72 us in all 8 samples, worst '1' margin at 20 us 263.2 mV | ff_hot, 8 samples | extracted | retention |
| differential | at least 40 mV | 316.1 mV (tt), 240.7 mV (ss_cold), 331.5 mV (ff_hot), 234.8 mV (sf_cold) and 305.3 mV (fs_hot) | tt, ss_cold, ff_hot, sf_cold, fs_hot, 16 samples each | extracted | differential |
| sense_decisions (project) | no wrong decision | 0 in 80 samples | all | extracted | differential |
| vdum_kick (project) | at most 20 mV | 16.1 mV (ff_hot), 9.8 to 13.6 mV elsewhere | all | extracted | pattern |
| vdum_settled rows (project) | at most 1 mV | at most 0.37 mV in every run of the pattern, current, access, differential, retention, trim and model benches | all | extracted | those benches |
| boost_ratio | at least 1.3 | 1.41 | tt | schematic | boost |
| supply_current | at most 250 uA | 295.6 uA (280.5 from VDD, 15.1 from VWH), not met; 128 of 128 reads right; by block in Supply current below | tt | extracted | current |
| trim_table (project) | fresh search equals the table | equal at every process | all, at 27 C | extracted | trim |
| droop (project) | at most 300 mV | 416 mV, not met | ff_hot | schematic | droop |
| writeback_restore, writeback_read (project) | 16 cells | 16 of 16 at tt, ff_hot, sf_cold and fs_hot; 8 of 16 at ss_cold, not met | all | extracted | pattern |
| pattern_low_voltage (stretch) | 1024 bits | 776, not met | tt at 0.9 V | extracted | pattern |
| retention_long (stretch) | at least 100 us | 72 us, not met | ff_hot, 8 samples | extracted | retention |
| control rows (project) | see signoff/ascgaincellbuffer.toml | see the control timing table above | all | schematic | control_timing |
| wwl_rise, wwl_fall, wwl_powerup, sense_amp_decisions, sense_amp_resolve (project) | see signoff/ascgaincellbuffer.toml | WWL rise at most 0.84 ns and fall at most 0.83 ns, WWL power-up peak at most 71 mV, no wrong decision and resolve at most 1.16 ns | all | schematic | wwl_driver, wwl_powerup, sense_amp |
| model_agreement | within 15% | 2.03% (model 5.736 ns, transistors 5.855 ns) | tt | model against extracted | model |
| model_agreement_corners (project) | within 5% | 1.29 to 3.09%, the largest at ss_cold | all | model against extracted | model |
| model_fresh_reads (project) | no wrong read | 0 | all | model | model |
| model_retention (project) | at least 20 us | 65.6 us | ff_hot | model | model |
| model_parameters (project) | fresh parameters equal the committed ones | equal within 2% at every corner | all | model | model |
| planted faults | each fails its row | MS drain on VDD fails boost_ratio, MW drawn as sg13_lv_nmos fails model_retention (0 us), a refresh counter that skips row 15 fails refresh_bench, a missing RBL strap fails the column's LVS | | | faults check |
| refresh_bench | no failure | 0 failures in 29,373 reads and 21,215 writes | tt and ff_hot parameters | model and RTL | refresh_bench |
| refresh_reset | no unknown output | 0 | | RTL | refresh_reset |
| refresh_setup_slack | at least 0 | 9.209 ns at the slow Liberty corner with 5% derate | | routed layout | refresh_flow |
| refresh_hold_slack | at least 0 | 0.118 ns at the fast Liberty corner with 5% derate | | routed layout | refresh_flow |
| refresh_route | no violation | 0 | | routed layout | refresh_flow |
| column DRC, LVS, read access alone (signoff/column.toml) | no error, a match, at most 8 ns | SIGNOFF PASS: no DRC error, LVS match, access 6.383 ns at ss_cold, the planted missing-strap fault caught | ss_cold | drawn column | drc, lvs, access |

At 0.9 V, a stretch row, every writeback leaves a fresh level (512 of 512, the lowest '1' at 829 mV), but only 264 of 512 reads have Q within 10% of its rail at the 9.5 ns strobe. Since the writeback stores what the sense amplifier decided, the missed reads are late rather than wrong; this is read from the counts, and the Q waveform at 0.9 V was not examined. With VDUM settled, 8 more reads miss the strobe than in the run of commit aae7d5a (784). The supply current rose from 243 uA on the schematic to 350.7 uA on the first drawn column, and to 297.0 uA after its periphery was compacted (doc/failures.md).

### Supply current

The current bench gives each block its own supply source (How the benches measure). At tt, 1.2 V and 27 C in continuous read-writeback at 50 MHz (`.ci/run` on commit 484661d, extracted columns):

| block | current |
|---|---|
| sixteen columns (sense amplifiers, write drivers, predischarge, bit lines) | 153.0 uA |
| control | 70.9 uA |
| RWLD driver | 29.1 uA |
| sixteen RWL drivers | 25.9 uA |
| sixteen WWL drivers, from VDD | 1.6 uA |
| VWH (WWL drivers) | 15.1 uA |
| total | 295.6 uA |

The one RWLD driver draws more than the sixteen data-row drivers together, because RWLD rises in every read and carries the sixteen reference cells.

![differential](differential.png)

The bit-line differential at SE of every mismatch sample at each corner, the worse of '1' and '0' per sample (doc/plots/differential.py, from the differential runs of `.ci/run` on commit 0132b3d, 16 samples at each of the five corners, extracted columns). The '0' side is the smaller one at every corner: the trim leaves the '1' room to droop in 20 us of hold, and this bench reads right after the write.

## Corners, mismatch and crossed corners

`make corners` runs the pattern at the five corners and at 0.9 V, as the sign-off does, and adds two fixed-seed mismatch samples each at tt and fs_hot (benches/corners.toml). On the control of commit aae7d5a, the pattern bench at tt and fs_hot, with their mismatch samples and their 0.9 V runs (`signoff sim benches/corners.toml pattern --corner tt,fs_hot --samples 2`, eight runs at once on 8 cores, 47 to 53 minutes each), and the five corners of the CI run of that commit read every bit right in every mismatch sample:

| run | bits right | lowest '1' after writeback | highest '0' after writeback |
|---|---|---|---|
| tt | 1024 of 1024 | 1139.9 mV | -71.8 mV |
| tt, samples 1 and 2 | 1024 of 1024 in each | 1138.3 to 1138.7 mV | -70.2 to -69.4 mV |
| fs_hot | 1024 of 1024 | 1015.8 mV | -73.5 mV |
| fs_hot, samples 1 and 2 | 1024 of 1024 in each | 1013.2 to 1013.9 mV | -72.8 to -71.3 mV |
| ss_cold | 1024 of 1024 | 1021.2 mV | -62.1 mV |
| ff_hot | 1024 of 1024 | 1255.7 mV | -80.9 mV |
| sf_cold | 1024 of 1024 | 1017.1 mV | -71.0 mV |
| tt at 0.9 V (stretch) | 784 of 1024 | 828.9 mV | -74.2 mV |
| fs_hot at 0.9 V (outside the rows) | 784 of 1024 | 827.1 mV | -74.9 mV |

Writeback restored and read all 16 drooped cells in every run at 1.08 V and above. At 0.9 V all 512 writebacks are fresh but 240 reads miss the strobe, and only 8 of the 16 drooped cells read right (8 restored at fs_hot). On the control before, `make corners` on commit 0132b3d gave the same counts at 1.08 V and above and 504 at 0.9 V.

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
| control_timing (commit aae7d5a) | every row met: write window at least 3.190 ns (ff_cold), end margin at least 2.792 ns (ss_hot, 55% duty), PRE margin at least 0.251 ns (ff_hot_wcs), no wrong select; WLE closes at least 0.203 ns and PRE returns at least 0.291 ns after WWL has fallen to 10% (ff_hot_wcs), and PRE stays above 90% for at least 1.303 ns between two reads (ss_hot) |

The control rows come from `signoff sim benches/crossed_corners.toml control_timing` at the seven crossings on commit aae7d5a (24 minutes on 3 cores); every other row from `make crossed` on commit 20976ae (about 19 minutes on 4 cores), whose control was the one before. The access and differential rows use the extracted column and each crossing's process trim code, without mismatch samples. `make crossed` exits with an error because the droop row is missed there, as at ff_hot.

On the control before commit aae7d5a the write window was 2.67 ns at ss_cold_bcs, 2.86 ns at ff_cold and 2.94 ns at fs_cold, and WLE closed 49 ps and PRE returned 58 ps before WWL had fallen to 10% at ff_hot_wcs. doc/failures.md ("Write window and latch end at the crossed corners") gives the causes and the four attempts that fixed both.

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

![retention](retention.png)

The left panel shows the worst-cell margins of the retention bench at ff_hot against hold time for its eight samples, and the right one the storage node of a held '1' in the droop bench (doc/plots/retention.py, from the retention and droop runs of `.ci/run` on commit 0132b3d; extracted columns for the margins, the cell schematic for SN). The '1' margin falls by about 4 mV/us after 20 us and crosses 40 mV between 72 and 90 us in every sample, while the '0' margin stays near 350 mV.

The worst sample reads right to 72 us and fails at 76 us, so the design target before drawing, 80 us for the worst of 8 samples, is missed by four samples (doc/failures.md). The row's own hold points give 72 us in every sample, well above the 20 us of the retention row.

## What is not met

| item | limit | best figure | status |
|---|---|---|---|
| supply_current | at most 250 uA at tt | 295.6 uA on the extracted columns | four attempts in doc/failures.md; the columns and the control draw three quarters of it (Supply current), and the next attempt has to size the periphery to its margin |
| writeback_restore, writeback_read (project) | 16 cells at every corner | 8 of 16 at ss_cold | with VDUM settled, ss's reference reads a '1' drooped to about VDD - 0.4 V as '0'; attempt 1 in doc/failures.md |
| droop (project) | at most 300 mV in 20 us at ff_hot | 416 mV | four sizings in doc/failures.md; every sizing that keeps boost_ratio at 1.3 droops by 400 mV or more, and retention is met with this droop |
| pattern_low_voltage (stretch) | 1024 bits at 0.9 V | 776 | every writeback is right and 248 reads are late at the strobe; not analysed further |
| retention_long (stretch) | at least 100 us at ff_hot | 72 us (the worst of 8 samples at the row's hold points) | the '1' margin falls by about 4 mV/us at 85 C |
| retention design target | 80 us for the worst of 8 samples | 72 us | three attempts in doc/failures.md |

signoff/pending lists the open rows with their reasons, and CI prints it.
