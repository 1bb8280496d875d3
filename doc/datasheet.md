# ascgaincellbuffer datasheet

ascgaincellbuffer stores 16 words of 16 bits in boosted 3T gain cells on IHP SG13G2, for the line buffer of a CMOS image sensor. It reads a row with writeback, or writes a row, in every 20 ns cycle at 50 MHz, and a row must be read or written at least every 20 us to keep its data at the hottest corner. The macro comes with three views: the transistor-level circuit, whose column is drawn and extracted, a real-number SystemVerilog model for long records, and a refresh controller in SystemVerilog that keeps every row alive while a client reads and writes. Every figure below names the run that made it and says whether it comes from the extracted column, a schematic, the model or the logic.

## Ports

| port | direction | description |
|---|---|---|
| CLK | in | clock, 50 MHz, duty 45 to 55%; A, RE, WE and D are taken at the rising edge within the input window below |
| A[3:0] | in | row address |
| RE | in | read with writeback, also used for refresh |
| WE | in | write of D into row A; RE and WE high together is a write |
| D[15:0] | in | write data, registered only in write cycles |
| Q[15:0] | out | read data, held until the next read |
| SE | in | sense enable from the bench, 5.0 ns after RWL 50% |
| VDUM | in | reference-cell gate bias, one of eight taps of a ladder on VDD, from a source of at most 100 kOhm |
| VWH | supply | write word-line supply, 2.5 V |
| VDD, VSS | supply | 1.08 to 1.32 V, and ground |

### Input window

Each input must hold its level from its setup before the rising CLK edge to its hold after it, both from CLK's 50% point at its pin to the input's at its pin. Outside that window an input may take any level.

| input | setup | hold | loosest setup edge of the case | loosest hold edge of the case |
|---|---|---|---|---|
| A[3:0] | 0.2 ns | 0.2 ns | 0.178 to 0.189 ns | 0.162 to 0.171 ns |
| RE | 0.4 ns | 0.2 ns | 0.370 to 0.379 ns | 0.168 to 0.176 ns |
| WE | 0.4 ns | 0.2 ns | 0.363 to 0.370 ns | 0.178 to 0.185 ns |
| D[15:0] | 0.2 ns | 0.4 ns | 0.178 to 0.189 ns | 0.360 to 0.372 ns |

An RE inside its setup can write a row without reading it, and a WE inside its setup writes the previous word. Both are taken twice, by the read clock gate at the CLK pin and by their flip-flops behind the clock buffer, so an edge that falls between the two gives a cycle that is neither command: an RE the gate misses raises no RWL while the amplifiers still sense and the write window writes their decision back, and a WE the data clock gate misses leaves the old DL to be written. D is taken by flip-flops behind the data clock gate and a buf_2, so it needs the longest hold.

The window holds at the five corners of the specification (tt, ss_cold, ff_hot, sf_cold and fs_hot), with CLK driven by a kit buf_4 and every other input by a buf_1, both on a supply at VDD. The window case of the control_timing bench (project row control_input_window) checks it on the control schematic with its row drivers and lumped loads: in eleven cycles every input leaves its level for the opposite one at its hold limit and comes back halfway to the next edge, every change of command reaches the pins at its setup limit, RE and WE change alone, together and in opposite directions, and each cycle must do its command. A read raises its RWL and writes back, an idle cycle raises no select, RWL or WWL and keeps PRE high, and a write raises its WWL with its own D on DL, where D carries the complement of DL outside writes. The bench measures every input edge at the window's limits at the pins, and one placed beyond its limit or more than 0.1 ns inside it counts as an error. At every corner the case gave no error (`signoff sim` of control_timing at the five corners on commit d12975f); the table's last two columns give the loosest edge of each input that the case placed at the pins, over the five corners. At tt and 0.9 V the same case gave 121 errors: every write of the case left 8 bits of DL wrong, and every read and write raised a wrong row (`signoff sim` of control_timing at tt and 0.9 V, same commit), so the window is stated for 1.08 to 1.32 V only. The refresh controller holds A, RE, WE and D 0.4 ns past the edge and settles them 6 ns before it (Refresh), which covers the window.

## Operation

A, RE and WE are registered on every rising CLK edge. The data registers take D only when WE is high, through a kit clock gate, so DL keeps the last written word through reads and idle cycles. The row decoder is predecoded: the two low address bits select one of four lines, and the two high bits select one of four group lines ahead of the read phase, so a phase edge meets a nand2 and moves one group and four selects. A kit clock gate latches RE and not WE while CLK is low, so in a read cycle the predischarge (PRE) is released four gates after the rising edge, whatever the cycle before was. A buffer after PRE has fallen the read phase opens, and the selected RWL and the reference word line RWLD reach 50% about 0.86 ns after the clock at tt (1.40 ns at ss_cold, 1.84 ns at tt and 0.9 V). The bit line RBL of a '1' climbs while a '0' stays near 0.05 V, and the reference line RBLD settles in between. SE comes 5.0 ns after RWL 50%. Gated inside the macro by the registered RE, it fires the sense amplifiers through an and2 and a buf_4 that drive all sixteen columns, and an SR latch in each amplifier holds Q until the next sense.

The read phase ends a fixed delay after SE has passed the sense gate (two dlygate4sd3 and a dlygate4sd1 into a latch that CLK low clears), so RWL and RWLD fall about 1.1 ns after SEN at tt and 1.6 ns at ss_cold, once the amplifier has decided, and no longer stay high until CLK falls. Without an SE the phase still ends when CLK falls, through the clock gate's output. The write window opens after CLK falls and closes on a timer that starts at the CLK fall: a 180 um rppd charges a 4 x 4 um MIM, and a long PMOS-heavy inverter senses it. An NMOS empties the MIM from the window's close to the next CLK fall, so every window starts from 0 V whatever the duty cycle or a clock stop before it. The write driver has no latch of its own. WBL follows the amplifier's Q while WB is high (reads and refresh) and DL otherwise (writes), and both hold still while WBL matters: Q from its sense to the next one, DL from the write cycle's clock edge. In the window WWL rises to VWH. PRE returns three dlygate4sd3 and a dlygate4sd1 after the window, once WWL is low.

A read cycle with writeback at tt (times in ns after the rising clock edge):

```
time     0  0.4 0.9      5.9  6.1  7.3 10 10.9  15.0  15.4 20
CLK      _/~~~~~~~~~~~~~~~~~~~~~~~~~~~\_________________________/~~
PRE      ~~~\____________________________________________/~~~~~~~
RWL      _____/~~~~~~~~~~~~~~~~~~\_______________________________
SE/SEN   _______________/~~~~~~~~~~~~~\___________________________
Q        xxxxxxxxxxxxxxxxxxxx=====valid until the next read=======
WBL      ====================x===Q================================
WWL      _______________________________________/~~~~~~\_________
```

A write cycle is the same without RWL, SEN and PRE release, and with DL in place of Q on WBL from the clock edge on.

![read cycle](read_cycle.png)

Two reads of one extracted column at tt, a '1' from row 0 and then a '0' from row 1 (doc/plots/read_cycle.py, from the waveforms that the access bench writes into its run folder, `signoff sim signoff/ascgaincellbuffer.toml access --corner tt` on commit 300df64). At SEN, 5.24 ns after RWL 50%, RBL of the '1' stands at 0.80 V, that of the '0' at 0.05 V and RBLD at 0.41 V. The tail's step then lifts the lines within 1 ns, RBL by 64 mV and RBLD by 123 mV in the '1' read and RBL by 182 mV and RBLD by 134 mV in the '0' read, since the input with the lower gate takes more of the tail's charge. Q follows SEN by 0.64 ns for the '1' and 0.69 ns for the '0', and the column bench lets RWL fall 0.81 ns after SEN, the earliest the control does at any corner.

| event | tt | worst corner |
|---|---|---|
| CLK rise to RSEL 50% | 0.68 ns | 1.121 ns (ss_cold, latest) |
| CLK rise to RWL 50% | 0.87 ns | 1.429 ns (ss_cold, latest) |
| SE 50% to SEN 50% | 0.26 ns | 0.416 ns (ss_cold, latest) |
| RWL above 90% of VDD after SEN 50% | 1.06 ns | 0.836 ns (ff_hot, least); 1.588 ns at ss_cold |
| RWL below 10% after SEN 50% | 1.14 ns | 1.668 ns (ss_cold, latest) |
| RWL at 10% to WWL at 10% of VWH | 2.71 ns | 2.647 ns (ff_hot, least) |
| WSEL width, narrowest of the four cases | 4.09 ns | 3.856 ns (ff_hot, least) |
| WSEL falling to the next CLK rise, worst of the four cases | 4.16 ns | 3.158 ns (ss_cold, least) |
| PRE below 10% ahead of RSEL 50% | 0.35 ns | 0.239 ns (ff_hot, least) |
| PRE returning after WWL at 10% of VWH | 0.40 ns | 0.295 ns (ff_hot, least) |
| PRE back above 10% to the next CLK rise | 3.01 ns | 1.656 ns (ss_cold, least) |
| PRE above 90% from a write window to the next read's release | 3.07 ns | 1.774 ns (ss_cold, least) |
| control current in read-writeback cycles, with its column loads | 60.2 uA | 71.1 uA (ff_hot) |

The four cases are a running clock at 50%, 45% and 55% duty and the first cycle after CLK was held high for 100 ns, so the clock's duty may lie anywhere from 45 to 55% and the clock may stop at any time. The figures come from the control_timing runs of `.ci/run` on commit 70c8a5f (control schematic, with the row drivers and lumped row and column loads taken from the extracted column). PRE must return after WWL is low and early enough to clear the bit lines before the next read: one predischarge NMOS clears 40 fF from VDD to 10 mV in 0.7 ns. The project rows control_pre_after_wwl (at least 0.1 ns) and control_predischarge (at least 1 ns) hold this order at every corner. RWL must stay up until the amplifier has decided: control_rwl_after_sen asks for 1.5 ns at ss_cold, the amplifier's slowest corner, where the lone amplifier resolves a 40 mV input in 1.38 ns (sense_amp bench, same run). At the other corners RWL stays up 0.84 to 1.38 ns after SEN, against 0.45 to 0.88 ns that the amplifier takes there. At tt and 0.9 V RWL reaches 50% 1.84 ns after CLK (`signoff sim` of control_timing at tt and 0.9 V on the control of commit bab3ff0), and the pattern at 0.9 V reads every bit right at its 9.5 ns strobe.

## Refresh

A stored '1' droops in hold, fastest at ff_hot, so every row must be read with writeback, or written, within the retention of the specification: 20 us at fast process, 1.32 V and 85 C. A read cycle of a row refreshes it, and so does a write. The macro itself has no timer. rtl/refresh_controller.sv is a synthesizable controller that sits between the client and the macro, walks a row counter at a programmable interval and inserts read-with-writeback cycles between the client's accesses.

| port | direction | width | description |
|---|---|---|---|
| clk | in | 1 | the macro's CLK, 50 MHz |
| rst_n | in | 1 | asynchronous reset, active low |
| refresh_interval | in | 6 | clock cycles between refresh requests, 1 to 62 (0 acts as 1, 63 as 62) |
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

A row comes round again after at most 16 requests, and its refresh can slip by three cycles, so from an interval of 4 up a row waits at most 16 x interval + 3 cycles between two refreshes. This must stay within the 1000 cycles of 20 us, which gives a longest interval of 62 cycles (995 cycles, 19.9 us). That holds at every corner because it uses the specification's retention rather than the model's. The controller clamps larger codes to 62, so the all-ones code 63, which would let a row wait 1011 cycles, acts as 62. At 62 the refresh takes one cycle in 62, 1.6% of the bandwidth.

Below an interval of 4 a new request can come while the previous one still waits, and the two are served by a single refresh. Under steady client traffic the forced refreshes are then 4 cycles apart at intervals 1 and 2 and 6 cycles apart at 3. In general a row waits at most 15 x S + interval + 3 cycles, where S is the interval itself from 4 up and, below 4, the smallest multiple of the interval that is at least 4.

| interval | longest wait of a row |
|---|---|
| 0 or 1 | 64 cycles (1.28 us) |
| 2 | 65 cycles (1.30 us) |
| 3 | 96 cycles (1.92 us) |
| 4 to 62 | 16 x interval + 3 cycles |
| 63 | 995 cycles (19.9 us), as 62 |

The short intervals protect a row no better under load than an interval of 4 to 6, and an idle client sees a refresh in every cycle at interval 1.

The controller's testbench (tb/refresh_tb.sv, `make refresh`) runs it around the real-number model in Icarus with a scoreboard of every word. It runs March C- over all rows, 20,000 random requests, a 30 us burst of reads only and one of writes only, back-to-back writes to the row that is due, and a stretch of three retention times in which rows 8 to 15 are kept by refresh alone. It runs with the tt parameters at an interval of 5, so refreshes meet traffic often, and with the ff_hot parameters at the longest interval. It also runs with the ff_hot parameters and 4,000 random requests at intervals 0, 1, 2, 3, 62 and 63. A final sequence reads the due row once and afterwards only rows that are not due, so every refresh waits as long as it can and that row comes round at exactly the bound, and a run whose longest wait falls short of the bound counts as a failure. It counts as a failure every read that does not return the last written word, every row that goes longer than the model's retention, than 1000 cycles or than the bound above without a refresh, read or write, every request stalled for more than 8 cycles, every write lost or reordered on its way to the macro, and any unknown value on an output after reset. A reset test (tb/refresh_reset_tb.sv) counts the output bits that are X or Z during and after reset.

The controller goes through the kit's stock OpenROAD flow (flow/refresh_flow.tcl, flow/config.mk) from synthesis to a routed layout, repaired at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners at once, with a 5% derate on cell and net delays. After the flow the script times the final layout with its extracted parasitics, one corner at a time, and reads the router's violation count. The client's inputs and every output get 30% of the 20 ns period, Q from the macro gets half of it, since it settles about 8 ns after the edge at ss_cold, and A, RE, WE and D are held 0.4 ns past the edge, the longest hold of the macro's input window (Ports).

| figure | value |
|---|---|
| cells | 498, of them 75 flip-flops and 64 hold buffers |
| core area | 17,718 um2 at 35% utilisation |
| worst setup slack, slow corner | 9.244 ns, Q[6] into the read-data register |
| worst hold slack, fast corner | 0.106 ns |
| detailed-route violations | 0 |

## Cell


| device | kit device | size | terminals (d g s b) |
|---|---|---|---|
| MW | sg13_hv_nmos | 0.3/0.6 um | SN WWL WBL VSS |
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

RBLD carries the reference cell, whose storage gate sits at VDUM, fifteen idle read devices and wire that match RBL. The reference cell is one cell-size MS and one cell-size MR (design/gc3t_dummy.spice), so it loads RBLD as the selected cell loads RBL and the sense amplifier's tail step lifts both lines alike. An earlier reference of four MS and four MR halved the reference's threshold sigma but held more capacitance on RBLD, which moved the amplifier's decision threshold in the column by 30 mV or more (doc/failures.md), and its gates loaded RWLD. VDUM comes from eight taps of an rhigh ladder on the bench's copy of VDD, at 0.400 to 0.659 of VDD in steps of 3.7% (benches/vdum_ladder.spice), so a held code follows the supply. One code moves RBLD by about 40 mV at ff and 1.32 V.

### VDUM pin

All sixteen reference cells hang on VDUM, and every read couples RWLD's rise through their storage gates into it. The macro therefore holds its own decoupling, a 45 x 45 um MIM (about 3 pF) from VDUM to VSS, placed above the row drivers and the control, which wire on the lower metals. Behind a ladder tap of about 30 kOhm, VDUM rises by at most 4.3 mV from just before a read to its SEN (vdum_kick, at most 20 mV), and the column benches carry the same MIM, so they see the same kick. With the cell-size reference the kick is about a third of what the four-device reference gave (16.1 mV at ff_hot).

| corner | VDUM rise at SEN, largest over the pattern's reads | mean current into the macro in read-after-write cycles |
|---|---|---|
| tt | 3.6 mV | 2.2 nA |
| ss_cold | 2.5 mV | 1.4 nA |
| ff_hot | 4.3 mV | 2.1 nA |
| sf_cold | 2.7 mV | 1.6 nA |
| fs_hot | 3.2 mV | 2.0 nA |
| tt at 0.9 V | 2.3 mV | 1.7 nA |

The figures come from the pattern runs of `.ci/run` on commit 70c8a5f, and those of sf_cold from the run of commit f441ec1 (whole macro, extracted columns, VDUM from the trimmed tap). The source feeding the pin must stay at or below 100 kOhm. That limit was set on the four-device reference, from a kick of 16.1 mV and a mean current of 14.1 nA, and was not simulated as such; the present reference draws less and kicks less, so it holds with more room. The mean current of at most 2.2 nA lowers VDUM by at most 0.3 mV behind 100 kOhm in continuous operation. After power-up VDUM needs about 7RC to come within 1 mV of its tap, 0.6 us behind 30 kOhm and 2.1 us behind 100 kOhm, before the first read. The benches feed the pin from the tap through 1 kOhm and a 0 V source that measures the tap's current (doc/failures.md, "Stiff loop at the used ladder tap").

The column benches give the reference line the macro's surroundings: the other columns' reference cells on VDUM and RWLD, with their RBLD loads (predischarge, idle read devices, sense-amplifier inputs and wire), their SEN loads and the macro's MIM. RBLD at SEN then agrees between the access bench (one extracted column) and the pattern bench (the whole macro) within 6.7 mV, against the 10 mV of the budget (mean over each bench's reads, `.ci/run` on commit 70c8a5f):

| corner | access bench | pattern bench, column 0 (range over its reads) |
|---|---|---|
| tt | 326.5 mV | 319.8 mV (318.0 to 323.1) |
| ss_cold | 206.9 mV | 204.7 mV (203.1 to 207.8) |
| ff_hot | 343.9 mV | 338.6 mV (336.8 to 341.9) |
| sf_cold | 202.4 mV | 200.2 mV (199.0 to 203.6), commit f441ec1 |
| fs_hot | 289.6 mV | 285.4 mV (283.3 to 289.3) |

For each process corner the trim search (trim/trim_search.tcl) writes a '1' into row 0 and a '0' into row 1 of one extracted column at 27 C and that corner's own supply, reads the '0' at once and the '1' after 20 us of hold with WBL low, and keeps the code that maximises the worse of the '0' margin and the '1' margin less a reserve of 180 mV. The choice is held at every temperature, and at 85 C a '1' of ff loses about 330 mV more of its margin by 112 us than it does in 20 us at 27 C while the '0' margin hardly moves, so the reserve hands that much of the '0' side to the '1'. The trim runs at reltol=1e-4 and chgtol=1e-16, within 1.5 mV of a run at 1e-5. The table, trim/vdum_trim.txt, is written by trim/write_table.tcl and compared with a fresh search in every sign-off run. The margins of every code, '0' / '1' after 20 us in mV, from the `make trim` run that wrote the present table (extracted column, the macro's reference surroundings):

| process | supply | code 0 | code 1 | code 2 | code 3 | code 4 | code 5 | code 6 | code 7 | chosen |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.20 V | 122 / 564 | 156 / 530 | 192 / 494 | 227 / 458 | **264 / 421** | 300 / 384 | 336 / 347 | 373 / 309 | 4 |
| ss | 1.08 V | 46 / 502 | 72 / 478 | 100 / 450 | 129 / 421 | 159 / 390 | **190 / 358** | 222 / 326 | 254 / 294 | 5 |
| ff | 1.32 V | 206 / 485 | **247 / 444** | 287 / 402 | 328 / 360 | 369 / 319 | 411 / 277 | 452 / 235 | 493 / 193 | 1 |
| sf | 1.08 V | 67 / 506 | 94 / 479 | 124 / 450 | 154 / 419 | **185 / 388** | 217 / 355 | 249 / 322 | 281 / 290 | 4 |
| fs | 1.08 V | 114 / 488 | 144 / 458 | 175 / 426 | **207 / 394** | 240 / 362 | 272 / 328 | 305 / 295 | 337 / 262 | 3 |

Every chosen code has a code to spare at each end of the ladder and leads the next best by 10.0 mV (sf) to 25.8 mV (fs), well above the trim's 1.5 mV numerical error. The ladder's taps were moved 2.3 steps lower for the reserve, so that the codes stay inside the ladder with those leads; ff now sits 2.3 steps (85 mV at 1.32 V) below its former tap, and the smallest worse margin at 27 C is ss's 178 mV.

![trim margins](trim_margins.png)

The margins of every code at each process corner, with the chosen code marked (doc/plots/trim_margins.py, from the `make trim` runs of the table above, extracted column; the chosen code includes the 180 mV reserve on the '1' side).

## Sense amplifier and write driver

Each column senses RBL against RBLD with a PMOS-input latch (design/gc_sense_amp.spice). While SEN is low the outputs are held at VSS and the input pair's drains are shorted, so every read starts from the same state whatever the last decision was. When SEN rises, a 3 um tail feeds the 6 um input pair, a PMOS and an NMOS cross-coupled pair regenerate, and a NOR latch holds Q until the next sense. The amplifier has no kickback dummies: the tail's step lifts both bit lines by 60 to 180 mV, and because the reference cell loads RBLD as the read cell loads RBL, the two lines move alike near the decision point.

| figure | value | bench |
|---|---|---|
| decision at 40 mV, common mode 0.05 to 0.5 V | no wrong decision at any corner | sense_amp |
| SEN 50% to Q past 90% at 40 mV | 0.45 ns (ff_hot) to 1.38 ns (ss_cold) | sense_amp |
| decision threshold in the column, RBL - RBLD at SE | within 9.9 mV of zero (ff_hot; 1.4 mV at ss_cold), after a '1' and after a '0', two samples of two columns at each corner | threshold |

The threshold bench measures what the lone amplifier's rows cannot: the read in the column, with the bit lines still moving and the tail's kick on them. Its figure is the smallest band around zero outside which every read decided right (How the benches measure). The figures come from `.ci/run` on commit 70c8a5f. The model bench runs the same four runs on its corner's nominal devices, and the model decides with that band (Model).

The write driver has no latch (design/write_driver.spice). A transmission-gate select takes Q when WB is high and DL otherwise, and two inverters drive WBL, which carries sixteen write devices and 29.9 fF of wire.

## Column layout

The column is drawn by one Magic script, layout/column.tcl, which places the kit's device generators, draws the cell's MIM and draws the wires. `make layout` writes build/layout/column.gds, and `make column` checks it with the kit's DRC deck, matches it with netgen, extracts its capacitance and simulates the access bench on the extracted netlist.

![column layout](column_layout.png)

The picture shows the column on its side, the array on the left (doc/plots/column_layout.py, rendered from build/layout/column.gds of commit d7ac970).

| item | value |
|---|---|
| column pitch | 5.0 um; only the n-wells reach 0.2 um past each edge and merge with the neighbour's |
| cell pitch | 3.4 um, set by the TopMetal1 over each MIM and its space to the next cell |
| column height | 108.1 um: array and reference row 57.8 um, periphery 50.3 um |
| area | 540.6 um2 at the pitch, 583.9 um2 over the bounding box with the wells (column.area_um2) |
| wiring | 239.2 fF (column.wiring_fF) |
| RBL, RBLD, WBL wire | 21.7, 21.8 and 29.9 fF |
| RWL, WWL, RWLD, VDUM wire | 2.6, 2.0, 2.0 and 1.2 fF a column |
| SN to WBL | 0.023 fF a cell |

The figures come from the column configuration of `.ci/run` on commit e03359a (its extraction of the drawn column; the area at the pitch is the pitch times the height).

Sixteen columns take 8,650 um2 at the pitch, 55% of the 8 um column's 15,800 um2. One bit cell is drawn once and placed sixteen times. The MIM sits above the cell's devices with VSS on its Metal5 bottom plate, and it is drawn with its top-plate contact at one edge, so the TopMetal1 of neighbouring cells stays 2.05 um apart across the column's edge as well as from row to row. WBL, RBL and RBLD run the column on Metal2 with VSS lanes between them, in the order WBL, VSS, RBL, VSS, RBLD, VSS, so RBL is shielded from WBL, and RBL and RBLD lie mirrored about the centre of their lanes. WBL enters each cell under the WWL row line, and a VSS shield on Metal1 separates it from the storage node, which otherwise followed WBL by about 5% (doc/failures.md). The fifteen idle read devices on RBLD sit at the array pitch beside the cells, and the reference cell has its own row at the same pitch.

The periphery is one device wide, in bands of one device type down the column. The sense amplifier's input pair is one strip and its latch pairs are mirrored strips, with dummy fingers at the ends, and the trunks of RBL and RBLD, XP and XN, OUTP and OUTN lie at mirrored positions, with ENB on the centre line and SEN and TAIL on two mirrored trunks each. The extracted pairs differ by 0.4% (RBL and RBLD), 2.7% (XP and XN, 5.84 and 6.00 fF) and 0.2% (OUTP and OUTN, 9.53 and 9.54 fF). WBL still couples 0.36 fF to RBL and 0.12 fF to RBLD, and the WBL trunk over the amplifier's right half adds about 0.1 fF to XN. RWL, WWL and the global inputs PRE, SEN and WB cross the column on Metal3, so sixteen columns abut. Three columns of the first 5 um drawing placed side by side passed the kit's three KLayout DRC decks; the shield added to the cell afterwards was checked in the single column of signoff/column.toml. Antenna and density rules are not checked. The extraction is of the column alone, so coupling to the neighbouring column's lanes is not counted.

## Model

model/ascgaincellbuffer.sv is a real-number model of the macro with its ports, in which VDD, VWH, VDUM and VSS are real inputs. It runs a long record in seconds, where the whole macro on transistors takes about 40 minutes for 67 cycles (1.3 us), and the refresh controller's testbench runs on it.

Each cell holds a real storage level. A write or a writeback sets it to the corner's fresh level of its bit when the write window closes. In hold it moves as S(t) = S(0) - slope x ln(1 + t / knee), with WBL at the opposite level throughout: the storage gate's tunnelling grows exponentially with its voltage, so a '1' falls quickly at first and ever more slowly. A read turns the held level into the RBL level at SE through the column's read points, linearly between them, and compares it with RBLD. The read points come from reads of the extracted column, so they carry the lift that RWL gives a stored '1'. The bit is returned while the two differ by at least the amplifier's decision band (band_v), and X inside it. The band is what the threshold runs measure in the model bench's own column at the corner (the largest difference at which a read went wrong, after either previous decision), widened by one 6 mV step of those runs, because the band's edge lies somewhere between a wrong read and the next one. Q follows SE by the SE-to-SEN delay of the control's sense gate and driver (t_se_sen_ns) and the sense time of the value read. The read access is therefore (SE - RWL 50%) plus both. RE and WE together is a write. Q is X when SE rises more than 0.5 ns ahead of the corner's placement, t_rwl_ns + se_after_rwl_ns after CLK, and when VDD, VWH or VDUM differ from those of the parameter set by more than 20, 50 or 10 mV. t_rwl_ns is the macro's own CLK-to-RWL time, so SE placed 5.0 ns after the macro's RWL, as the datasheet asks, is on time.

The parameters come from the model bench, benches/model.tcl, which runs these simulations at the corner and then the model:

| simulation | view | gives |
|---|---|---|
| a '1' with WBL low and a '0' with WBL high, written through the WWL driver and held, SN at 0, 1, 5, 10, 20 and 40 us | cell schematic | slope and knee of each value, fitted on 0, 20 and 40 us, and the fit's largest error |
| a '1' and a '0' read alternately as in the access bench, then five rows preset to storage levels between them and read without writeback | extracted column | RBL and RBLD at SE against the storage level, the fresh levels, the RWL and SE times, the write-window end, the transistors' access and the highest boosted storage node |
| two reads of the whole macro | extracted columns in the macro | CLK 50% to RWL 50% (t_rwl_ns) and SE 50% to SEN 50% (t_se_sen_ns), mean of the two reads |
| the threshold bench's four runs of two columns with preset storage levels around the reference (Sense amplifier and write driver) | extracted column, nominal devices | the decision band |
| the sense amplifier with the write driver on Q, its bit lines carrying the extracted wire capacitance, sixteen idle read devices and the predischarge, its inner nets and Q the extracted column's wire to ground, deciding each value after the other at the column's levels | schematic with extracted wire loads | sense time of each value, SEN 50% to Q 50% |
| the model in Icarus (tb/model_tb.sv) | model | access on reads where Q changes, 128 bits read with SE 5.0 ns after t_rwl_ns, and retention: holds with the clock stopped, in 1 us steps to the first failure and then in 0.1 us steps |

| corner | CLK to RWL | SE to SEN | model access | transistors' access | error | sense time '1' / '0' | band (measured) | '1' droop at the start of hold | '1' droop fit error | model retention |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.863 ns | 0.241 ns | 6.012 ns | 5.942 ns | 1.18% | 0.612 / 0.772 ns | 8.7 mV (2.7) | 7.1 mV/us | 0.3 mV | 421.8 us |
| ss_cold | 1.397 ns | 0.368 ns | 6.620 ns | 6.515 ns | 1.61% | 0.912 / 1.252 ns | 6.1 mV (0.1) | 0.53 mV/us | 0.02 mV | over 2000 us |
| ff_hot | 0.615 ns | 0.175 ns | 5.717 ns | 5.666 ns | 0.89% | 0.414 / 0.542 ns | 12.9 mV (6.9) | 85.9 mV/us | 9.2 mV | 135.0 us |
| sf_cold | 1.076 ns | 0.299 ns | 6.274 ns | 6.171 ns | 1.66% | 0.694 / 0.976 ns | 8.9 mV (2.9) | 1.1 mV/us | 0.1 mV | 1893.7 us |
| fs_hot | 1.107 ns | 0.310 ns | 6.315 ns | 6.214 ns | 1.62% | 0.806 / 1.005 ns | 6.9 mV (0.9) | 10.6 mV/us | 0.5 mV | 292.8 us |

The figures come from the model bench in `.ci/run` on commit 70c8a5f (model against the extracted column, CLK to RWL and SE to SEN from the whole macro). At every corner the model returns no X and no wrong bit in the 128 bits that it reads with SE 5.0 ns after the macro's RWL (model_timed_reads). Before the model took CLK to RWL from the macro it used the column benches' row select, 2.0 ns at tt against the macro's 1.14 ns (0.86 ns since the early PRE release), and returned X on every read timed from the macro's RWL. The model reads 0.05 to 0.11 ns slow at every corner. The column bench also lets RWL fall at the earliest corner's time after SE, which the model does not. Without the extracted column's wire on the amplifier's inner nets the lone amplifier decided 0.2 to 0.5 ns faster than the one in the column, and the model read up to 6.3% fast. Its retention at ff_hot, 135.0 us, is shorter than the 175 to 218 us that the extracted column keeps over eight mismatch samples (Results), since the model waits for its band where the transistors of most samples still decide right below it, and the lone cell's schematic droops a little faster than the drawn one. Its band is that of the nominal devices and does not cover mismatch, which moves the threshold by up to 9.9 mV (Sense amplifier and write driver).

`make model` runs the bench at every corner and copies the parameters to model/params/CORNER.txt, which are committed; every sign-off run compares a fresh set with them, read points included (model_parameters). To use the model:

```
iverilog -g2012 -o run.vvp my_testbench.sv model/ascgaincellbuffer.sv
vvp -n run.vvp +params=model/params/ff_hot.txt
```

The testbench drives VDD, VWH and VDUM with the parameter set's own dut.vdd_v, dut.vwh_v and dut.vdum_v, VSS with 0, and SE 5.0 ns after the macro's RWL, dut.t_rwl_ns + 5.0 after each rising CLK (tb/model_tb.sv shows it). dut.retention_us gives the model's retention at that corner.

With the planted fault that draws MW as sg13_lv_nmos, in the layout script and the schematic alike, the model bench at ff_hot gives a '1' droop of 4.2 x 10^6 mV/us at the start of hold against 86 mV/us, and a retention of 0 us, so model_retention fails (the faults check of `.ci/run` on commit 70c8a5f, and `signoff sim` of the model bench at ff_hot on a patched copy of its working tree, where the planted write device also gave 64 of 128 timed bits wrong).

## How the benches measure

Every bench powers up from an all-zero start with its supplies ramped in 15 ns, runs idle cycles and a conditioning read, and places SE 5.0 ns after the RWL 50% point that a short pre-run of the same netlist measured at that corner and sample. Inputs come through kit buffers (row selects of the column benches through 2 kOhm), the macro's inputs change 1 ns after the rising edge, outputs carry a kit buffer and 10 fF, and VDUM comes from the ladder with the code that trim/vdum_trim.txt gives for the corner's process. The ladder is on from the start, and two short pre-runs of the same netlist set VDUM's start so that it sits at its settled level once the supplies are up; every column and macro bench prints VDUM's distance from that level at its first read (at most 0.063 mV in the CI run of commit 70c8a5f, against the 1 mV of the vdum_settled rows). The column benches play the control's phases with its latest read select over the corners (1.76 ns, ss_cold), its earliest read end after the SE pin (0.93 ns, ff_hot) and its narrowest write window (3.45 ns, fs_hot). They load the rows with the wire and gates of the columns they do not simulate, and VDUM, RWLD and SEN with those columns' reference lines and sense amplifiers, and they carry the macro's VDUM decoupling. SE reaches SEN through the control's own sense gate and driver (an and2_1 and a buf_4 with sixteen columns' load), as in the macro, so the read access includes the SE-to-SEN delay. All long runs use loosened tolerances, and the macro runs a 0.3 ns largest step (doc/failures.md, "Loose tolerances in the macro").

| bench | what it does |
|---|---|
| pattern | Whole macro. Checkerboard written to all 16 rows and read back with writeback, then for each row the inverse written and read at once. Each of the 512 bit reads counts once when Q is within 10% of its rail at 9.5 ns, and once more when the bit's storage node holds a fresh level 19 ns into the cycle, after the writeback ('1' at least VDD - 0.15 V, '0' at most 0.1 V): 1024 checks. Odd rows are written with RE and WE both high. Row 0 starts from drooped levels ('1' near VDD - 0.4 V, '0' at 0.2 V), and the conditioning read must read it right and leave fresh levels (writeback_restore and writeback_read). The bench also prints the lowest '1' and the highest '0' of those storage levels, which show a mismatch sample's effect beside the counts, and VDUM's rise from before each read to its SEN, RBLD of column 0 at SEN and the mean current into VDUM. |
| differential | Two columns, one holding '1' and the other '0' in all 16 rows, both written by one WWL pulse per row and read row by row without writeback. RBL - RBLD at SE, worse of the two values, and Q checked on the same reads. |
| access | One column, alternating '1' and '0' reads, RWL 50% to Q 50% on reads where Q changes. It also prints RBLD at SEN. |
| threshold | Two columns, rows 1 to 15 preset to storage levels around the reference and read without writeback: first fifteen levels from 0.2 to 0.9 of VDD, then three runs at levels that a line through every read so far places at RBL - RBLD of -42 to +42 mV, read upwards after a '1', downwards after a '0' and alternating between the ends. The figure is the smallest band around zero outside which every read decided right, after a '1' and after a '0' alike, and each previous decision must have reads beyond -20 and +20 mV. |
| retention | Two columns hold all '1' (WBL low) and all '0' (WBL high), read without writeback at 20, 25, 31, 38, 47, 58, 72, 90, 112, 140, 175 and 218 us after the write. The figure is the last hold at which all 32 reads were right, 0 if the first fails, and the bench prints the worst '1' margin at 20 us. |
| current | Whole macro, eight read-writeback cycles of checkerboard rows at 50 MHz, charge from VDD and VWH over those cycles. A copy of the top netlist in the run folder gives each block its own VDD pin, and each pin its own source with the same ramp, so the bench prints each block's current beside the total. A copy of the column's netlist splits its VDD between the sense amplifier and the write driver: each device on VDD goes to the block of its other nets, which the extracted netlist names after the schematic (xs_ and xw_ nets, and WBL). |
| boost | Boosted and conventional cell written through the real WWL driver, RWL ramped through a kit buffer with RBL held at 100 mV, currents 15 ns later. |
| control_timing | Control block alone with its row drivers and column loads, at 50%, 45% and 55% clock duty, on the first cycle after CLK was held high for 100 ns, and with A, RE, WE and D at the limits of the input window (Ports). |
| trim | The trim search at 27 C and each process corner's supply, compared with the table. |
| model | Cell hold, column read and sense amplifier at the corner, the model's parameters, then the model in Icarus (see Model). |
| refresh_bench, refresh_reset | The refresh controller around the model in Icarus, and its reset test (see Refresh). |
| refresh_flow | The refresh controller through the stock OpenROAD flow, timed at the slow and fast Liberty corners (see Refresh). |

## Results

The figures come from `.ci/run` on a clean clone of commit 70c8a5f, unless a row names another run. That run ended in SIGNOFF FAIL for the macro only because the pattern at sf_cold stopped with "timestep too small" at the bench's VDUM ladder tap, a numerical fault of the bench that commit f441ec1 mends (doc/failures.md, "Stiff loop at the used ladder tap"); the pattern's sf_cold figures come from `.ci/run` on a clean clone of commit f441ec1. That run was green (SIGNOFF OPEN for the macro with droop its one open row, SIGNOFF PASS for the column), and its other figures differ from these by at most 0.02 in their last digits, except supply_current at 239.1 uA. Every other row was met except droop, which is on signoff/pending, the four planted faults were caught, and the drawn column's configuration ended in SIGNOFF PASS. "Extracted" means the drawn column's extracted netlist inside the bench (the whole macro, or one or two columns); the control, the row drivers and the cell and block benches are schematics with estimated wire loads.

| row | limit | figure | corners | view | bench |
|---|---|---|---|---|---|
| pattern_typical, pattern_corners | 1024 bits | 1024 at tt, ss_cold, ff_hot and fs_hot; 1024 at sf_cold (commit f441ec1) | all | extracted | pattern |
| read_access | at most 8 ns | 6.515 ns, SE-to-SEN delay included | ss_cold | extracted | access |
| retention | at least 20 us | 175 us in the worst of 8 samples (218 us in four), worst '1' margin at 20 us 361.3 mV | ff_hot, 8 samples | extracted | retention |
| differential | at least 40 mV | 247.0 mV (tt), 138.4 mV (ss_cold), 249.5 mV (ff_hot), 133.8 mV (sf_cold) and 214.3 mV (fs_hot) | tt, ss_cold, ff_hot, sf_cold, fs_hot, 16 samples each | extracted | differential |
| sense_decisions (project) | no wrong decision | 0 in 80 samples | all | extracted | differential |
| sense_threshold (project) | at most 20 mV | 0.1 and 8.8 mV (tt), 0.0 and 1.4 mV (ss_cold), 3.6 and 9.9 mV (ff_hot), 0.0 and 9.6 mV (sf_cold), 0.1 and 6.6 mV (fs_hot) | all, 2 samples of two columns each | extracted | threshold |
| vdum_kick (project) | at most 20 mV | 4.3 mV (ff_hot), 2.5 to 3.6 mV elsewhere | all | extracted | pattern |
| vdum_settled rows (project) | at most 1 mV | at most 0.063 mV in every run of the pattern, current, access, differential, threshold, retention, trim and model benches | all | extracted | those benches |
| boost_ratio | at least 1.3 | 1.42 | tt | schematic | boost |
| supply_current | at most 250 uA | 238.8 uA (224.0 from VDD, 14.8 from VWH); 128 of 128 reads right; by block in Supply current below | tt | extracted | current |
| trim_table (project) | fresh search equals the table | equal at every process | all, at 27 C | extracted | trim |
| droop (project) | at most 300 mV | 416 mV, not met | ff_hot | schematic | droop |
| writeback_restore, writeback_read (project) | 16 cells | 16 of 16 at tt, ss_cold, ff_hot and fs_hot; 16 of 16 at sf_cold (commit f441ec1) | all | extracted | pattern |
| pattern_low_voltage (stretch) | 1024 bits | 1024 | tt at 0.9 V | extracted | pattern |
| retention_long (stretch) | at least 100 us | 175 us in the worst of 8 samples | ff_hot, 8 samples | extracted | retention |
| control rows (project) | see signoff/ascgaincellbuffer.toml | see the control timing table above | all | schematic | control_timing |
| control_input_window (project) | no wrong command, no edge outside the window | 0 errors at every corner (`signoff sim` on commit d12975f, and the same in the clean-clone CI run of commit 6776269) | all | schematic | control_timing |
| wwl_rise, wwl_fall, wwl_powerup, sense_amp_decisions, sense_amp_resolve (project) | see signoff/ascgaincellbuffer.toml | no wrong decision, resolve at most 1.38 ns (ss_cold); the WWL driver rows met with 34 fF of row wire | all | schematic | wwl_driver, wwl_powerup, sense_amp |
| model_agreement | within 15% | 1.18% (model 6.012 ns, transistors 5.942 ns) | tt | model against extracted | model |
| model_agreement_corners (project) | within 5% | 0.89 to 1.66%, the largest at sf_cold | all | model against extracted | model |
| model_fresh_reads (project) | no wrong read | 0 | all | model | model |
| model_timed_reads (project) | no X and no wrong bit | 0 of 128 bits, SE 5.0 ns after the macro's RWL | all | model | model |
| model_retention (project) | at least 20 us | 135.0 us | ff_hot | model | model |
| model_parameters (project) | fresh parameters equal the committed ones | equal within 2% at every corner, read points included | all | model | model |
| planted faults | each fails its row | MS drain on VDD fails boost_ratio, MW as sg13_lv_nmos fails model_retention, a refresh counter that skips row 15 fails refresh_bench, a missing RBL strap fails the column's LVS | | | faults check |
| refresh_bench | no failure | 0 failures in 66,274 reads and 46,501 writes; every row's longest wait equals its interval's bound at 0, 1, 2, 3, 5, 62 and 63 | tt and ff_hot parameters | model and RTL | refresh_bench |
| refresh_reset | no unknown output | 0 | | RTL | refresh_reset |
| refresh_setup_slack | at least 0 | 9.244 ns at the slow Liberty corner with 5% derate | | routed layout | refresh_flow |
| refresh_hold_slack | at least 0 | 0.106 ns at the fast Liberty corner with 5% derate | | routed layout | refresh_flow |
| refresh_route | no violation | 0 | | routed layout | refresh_flow |
| column DRC, LVS, read access alone (signoff/column.toml) | no error, a match, at most 8 ns | SIGNOFF PASS: no DRC error, LVS match, access 6.523 ns at ss_cold, the planted missing-strap fault caught | ss_cold | drawn column | drc, lvs, access |

At 0.9 V, a stretch row, every read has Q within 10% of its rail at the 9.5 ns strobe and every writeback leaves a fresh level (the lowest '1' at 822 mV). Before the early PRE release only 32 of 512 reads made the strobe (doc/failures.md, "Fewer reads on time at 0.9 V").

### Supply current

The current bench gives each block its own supply source, and the columns' VDD is split between the sense amplifiers and the write drivers (How the benches measure). At tt, 1.2 V and 27 C in continuous read-writeback at 50 MHz (`.ci/run` on commit 70c8a5f, extracted columns), against the budget by block that the design works to:

| block | current | budget |
|---|---|---|
| sixteen sense amplifiers | 98.1 uA | 60 uA |
| sixteen write drivers | 23.4 uA | 12 uA |
| control with its PRE, SEN and WB drivers | 60.5 uA | 50 uA |
| sixteen RWL drivers | 21.2 uA | 40 uA with RWLD |
| RWLD driver | 19.0 uA | |
| sixteen WWL drivers, from VDD | 1.9 uA | |
| VWH (WWL drivers) | 14.8 uA | 16 uA |
| total | 238.8 uA | 200 uA (supply_current: 250 uA) |

With CLK stopped after the last cycle the macro draws 0.30 uA from VDD and under 1 nA from VWH (the current bench's standby figures).

supply_current is met by 11 uA, and the budget, which keeps a 20% margin to the row, is missed by the amplifiers, the write drivers and the control (signoff/pending, current-budget). The early PRE release that the 0.9 V reads needed costs the control 1.7 uA at tt. In the first drawn column the amplifiers took 122 uA, the write drivers 31, the control 71 and the RWL and RWLD drivers 56 uA. The amplifier lost its kickback dummies and their inverter and most of its width, the write driver lost its latch and WLE, the reference became one cell-size cell, and RWL and RWLD now fall about 1 ns after SEN instead of at CLK's fall. What is left in the amplifiers is mostly wire: in the 5 um column the periphery is 50 um tall, and the nets that switch in every read ride long trunks (ENB 10.2 fF, OUTP and OUTN 9.5 fF each, QB 9.1, QI 8.0, TAIL 7.1, Q 11.5 fF), and the tail's step lifts both bit lines by about 200 mV in every read, charge that PRE then dumps. The write drivers' current is WBL (29.9 fF) and the select's inner nodes (M and MB, 21 fF together), which follow Q in every read of this checkerboard run (doc/failures.md, "Supply current above 250 uA", attempt 5).

![differential](differential.png)

The bit-line differential at SE of every mismatch sample at each corner, the worse of '1' and '0' per sample (doc/plots/differential.py, from the differential runs of `.ci/run` on commit 70c8a5f, 16 samples at each of the five corners, extracted columns). The '0' side is the smaller one at every corner: the trim keeps 180 mV of reserve on the '1' side for the hot droop, and this bench reads right after the write.

## Beside the kit's SRAM macros

The kit ships SRAM macros (sg13g2_sram) down to 1,408 bits. The table below sets the three smallest beside ours, with the kit's figures read from its LEF (area) and Liberty files (everything else) and printed as they stand here by `tclsh doc/sram_comparison.tcl`, which reads libs.ref/sg13g2_sram under $PDK_ROOT. The access is the later of cell_rise and cell_fall from the clock to port A's outputs at 0.1 ns clock slew and 10 fF, the load our benches put on Q. The energy is the clock pin's internal_power in a read or a write of port A, so the address, data and control pins' own 0.02 to 0.07 pJ a toggle are left out. The leakage is cell_leakage_power. The kit's files give process 1 at every corner, and their fast corner is at -55 C.

| macro | words x bits | corner | process, V, T | area um2 | area per bit um2 | access ns | read pJ | read fJ per bit | write pJ | write fJ per bit | leakage uW | leakage per bit nW |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| RM_IHPSG13_2P_64x22_c2 | 64 x 22 | typ_1p20V_25C | 1, 1.20, 25 | 39383.9 | 27.97 | 3.070 | 14.52 | 660 | 18.95 | 861 | 0.0274 | 0.0195 |
| RM_IHPSG13_2P_64x22_c2 | 64 x 22 | slow_1p08V_125C | 1, 1.08, 125 | 39383.9 | 27.97 | 5.152 | 12.13 | 551 | 15.51 | 705 | 0.1638 | 0.1164 |
| RM_IHPSG13_2P_64x22_c2 | 64 x 22 | fast_1p32V_m55C | 1, 1.32, -55 | 39383.9 | 27.97 | 1.887 | 17.65 | 802 | 23.77 | 1080 | 0.0776 | 0.0551 |
| RM_IHPSG13_1P_256x8_c3_bm_bist | 256 x 8 | typ_1p20V_25C | 1, 1.20, 25 | 17546.9 | 8.57 | 3.000 | 10.21 | 1276 | 13.51 | 1688 | 0.0248 | 0.0121 |
| RM_IHPSG13_1P_256x8_c3_bm_bist | 256 x 8 | slow_1p08V_125C | 1, 1.08, 125 | 17546.9 | 8.57 | 5.026 | 8.34 | 1042 | 10.65 | 1331 | 0.1633 | 0.0797 |
| RM_IHPSG13_1P_256x8_c3_bm_bist | 256 x 8 | fast_1p32V_m55C | 1, 1.32, -55 | 17546.9 | 8.57 | 1.851 | 11.96 | 1495 | 15.98 | 1998 | 0.0587 | 0.0287 |
| RM_IHPSG13_2P_64x32_c2 | 64 x 32 | typ_1p20V_25C | 1, 1.20, 25 | 52620.9 | 25.69 | 3.140 | 20.36 | 636 | 26.46 | 827 | 0.0399 | 0.0195 |
| RM_IHPSG13_2P_64x32_c2 | 64 x 32 | slow_1p08V_125C | 1, 1.08, 125 | 52620.9 | 25.69 | 5.277 | 17.09 | 534 | 21.72 | 679 | 0.2383 | 0.1164 |
| RM_IHPSG13_2P_64x32_c2 | 64 x 32 | fast_1p32V_m55C | 1, 1.32, -55 | 52620.9 | 25.69 | 1.925 | 24.71 | 772 | 33.37 | 1043 | 0.1129 | 0.0551 |

| ascgaincellbuffer, tt, 1.2 V, 27 C | value |
|---|---|
| words x bits | 16 x 16 |
| area of the sixteen drawn columns at their pitch | 8,650 um2, 33.8 um2 a bit |
| CLK to Q | 6.81 ns: 0.86 ns CLK to RWL, then 5.94 ns from RWL with SE 5.0 ns after it |
| energy of a read with writeback | 6.12 pJ, 382 fJ a bit |
| standby, CLK stopped | 0.36 uW |
| refresh, every row once in 20 us | 4.9 uW |

Our figures come from `.ci/run` on commit 70c8a5f at tt. The area is that of the drawn columns alone, since the control, the 33 row drivers and the VDUM MIM are not drawn. CLK to Q is the model bench's CLK-to-RWL time from the whole macro plus the column's read access from RWL (access bench). The energy is the current bench's mean supply current in continuous read-writeback at 50 MHz, 224.0 uA from VDD at 1.2 V and 14.8 uA from VWH at 2.5 V, times the 20 ns cycle. The standby figure is the current bench's supply current with CLK stopped after the last cycle. A gain cell keeps its data only while it is refreshed, and the refresh controller reads each of the 16 rows once in 20 us (the specification's retention at ff_hot), which costs 16 such reads in 20 us at any temperature.

Per bit our columns alone take about four times the area of the kit's single-port 256 x 8 macro. Nearly half of each column's height (50.3 of 108.1 um) is its sense amplifier, write driver and predischarge, which the kit's macros share among many more bits, and the cell itself, 5.0 x 3.4 um with its MIM, takes twice the kit macro's whole area per bit. A read costs 30 to 60% of the kit's energy per bit. The access is more than twice the kit's, set by the 5.0 ns that the benches leave between RWL and SE, and the refresh costs about 200 times the kit's typical leakage.

## Corners, mismatch and crossed corners

The records of this section and of the retention sweep below were made on the 8 um column with the periphery before it was sized to its margin and the trim before its '1' reserve (the commits they name), and have not been run again on the present design. The sign-off run covers the pattern at every corner and at 0.9 V, the differential and the sense decisions over mismatch at every corner, and retention over 8 samples on the present design (Results).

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

The left panel shows the worst-cell margins of the retention bench at ff_hot against hold time for its eight samples, and the right one the storage node of a held '1' in the droop bench (doc/plots/retention.py, from the retention and droop runs of `.ci/run` on commit 70c8a5f; extracted columns for the margins, the cell schematic for SN). With the trim's 180 mV reserve on the '1' side the '1' margin starts near 390 mV at 20 us and crosses 40 mV between 140 and 218 us, while the '0' margin stays near 280 mV. Four samples read right at 218 us and four at 175 us, so retention_long (at least 100 us) is met. The worst sample has a '1' margin of 23.3 mV at 175 us.

In the record above, made on the 8 um column with the trim before the reserve, the worst sample read right to 72 us and failed at 76 us, missing the design target before drawing, 80 us for the worst of 8 samples (doc/failures.md). On the present design the row's own hold points give 175 us for the worst sample; `make retention` was not run again.

## What is not met

| item | limit | best figure | status |
|---|---|---|---|
| droop (project) | at most 300 mV in 20 us at ff_hot | 416 mV | four sizings in doc/failures.md; every sizing that keeps boost_ratio at 1.3 droops by 400 mV or more, and retention is met with this droop |
| supply current by block (project) | 200 uA at tt, with the budget of each block | 238.8 uA: amplifiers 98.1, write drivers 23.4, control 60.5, RWL and RWLD drivers 40.2 uA | supply_current itself is met; attempt 5 in doc/failures.md |
| records on this design | make corners, make crossed, make retention | the records of the 8 um column | not run again on the present design |

signoff/pending lists the open rows with their reasons, and CI prints it.
