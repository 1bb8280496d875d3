# Design failures

Each note gives what failed, why, and what was done. Attempts at a limit that is still missed are numbered.

## Storage node on the gate alone droops too fast

The first cell stored its bit on the MS gate alone. The characterisation of MS (benches/devchar.sp) gives a gate current of 3.3 nA/um2 at 1.2 V and ff_hot (1.2 nA/um2 at 1.0 V), which would pull a '1' down by more than 1 V in 20 us. A MIM capacitor (cap_cmim, 2 um x 2 um, about 6 fF) was added from SN to VSS, so the thin gate holds about a third of the storage capacitance.

## Droop at ff_hot above its 300 mV budget

The gate share that sets the boost also sets the tunnelling droop, so the two pull against each other. Three sizings were simulated with a '1' written through MW and held with WBL low at ff_hot, and the boost ratio at tt (RBL at 100 mV):

| attempt | MS (W/L, um) | MIM side | droop in 20 us | boost ratio |
|---|---|---|---|---|
| 1 | 0.3/0.4 | 2.0 um | 416 mV | 1.41 |
| 2 | 0.3/0.4 | 2.2 um | 400 mV | 1.36 |
| 3 | 0.3/0.4 | 2.5 um | 374 mV | 1.27 |
| 4 | 0.3/0.3 | 2.5 um | 313 mV | 1.21 |

Attempts 3 and 4 fail boost_ratio, a binding row. Attempt 2 meets it by 5% in a bare-cell sweep and would lose about 2% more to the bench's real WWL driver and buffers, which is too thin, so attempt 1 stands and the droop row stays pending with 416 mV. Attempt 1 is the committed cell under signoff (droop bench at ff_hot, boost bench at tt). Attempts 2 to 4 come from bare-cell sweeps in plain ngspice with the same devices, ideal drive and reltol=1e-4 (attempt 1 reads 1.44 there). The retention bench answers whether such a drooped '1' still reads: at ff_hot every one of its eight mismatch samples reads right well past 20 us (the datasheet's retention sweep gives the figures).

## Supply current above 250 uA

Attempt 1, the committed design: the current bench (eight read-writeback cycles of checkerboard rows at 50 MHz, tt) draws 279 uA, 267 uA from VDD and 13 uA from VWH, against the specification's 250 uA and the plan's 150 uA budget. All 128 reads in the run were right. A copy of that run with the macro's VDD split by block through 0 V sources (a debug deck, not committed) gives the control block 103 uA, the sixteen columns 113 uA (about 7 uA each for sense amplifier, write driver and bit lines), the seventeen RWL drivers 49 uA and the WWL drivers' input stages 2 uA. The control block's clock buffers, 22 registers and 22 delay cells toggle in every cycle, and the RWL drivers' last stage (24 um PMOS) was sized for 0.8 mA of read current, so both are the first places to look. The row stayed pending with 279 uA.

Attempt 2: the sixteen data registers are clocked through a kit clock gate (sg13g2_lgcp_1) only in write cycles, and twelve of the sixteen dlygate4sd3 cells of the write window gave way to one RC delay (see "Run time of the macro"). With the bench's old input timing (inputs 3 ns before the edge, SE falling 18 ns after it) the current bench drew 247.8 uA at tt, 235.1 uA from VDD and 12.7 uA from VWH, with all 128 reads right. With the inputs changing 1 ns after the edge and SE falling with the clock, as the benches now drive the macro, it drew 228.5 uA in a run whose loose tolerances lost one row's write (112 of 128 reads right), so that figure only shows the trend. With WLE closing after the window and the macro's final tolerances, the current bench draws 243.1 uA (230.0 uA from VDD, 13.1 uA from VWH) with all 128 reads right, which meets the limit by 7 uA. At ngspice's default tolerances, with WLE still closing with the window, the design drew 233 uA.

Attempt 3, on the drawn column: once every macro bench simulated the extracted column, the current bench drew 364.3 uA (108.9 uA in the control block), with all 128 reads right. The schematic had 9 fF of estimated wire on each of RBL, RBLD and WBL and none elsewhere in the column. The drawn column has about 420 fF of wiring on its signal nets, and much of it switches in every cycle: WLE and its inverse 41 fF, SEN and the two enable nodes of the sense amplifier 28 fF, WBL 33 fF, and the sense amplifier's and write driver's inner nodes. The control block was reworked in the same attempt (predecoded selects, one PRE driver, a smaller WLE driver and a write-window timer that no longer uses delay cells), which took its own current from 72.8 to 57.0 uA in a deck of the control alone. With that control the macro draws 215.6 uA on the schematic column and 350.7 uA on the extracted one (control 93.0, columns 180, RWL drivers 59 and VWH 16 uA), so the row stays pending.

Attempt 4, a compacted column periphery: the select inverters of WB and WLE moved next to the write driver and those of SEN next to the sense amplifier's tail, each global input got one crossing track where its loads are, and WBL runs on Metal5 through the periphery. The switching nets' wiring fell from 184 to 114 fF a column and the column's wiring from 290 to 221 fF. The current bench then drew 299.0 uA (283.9 uA from VDD, 15.1 uA from VWH) with all 128 reads right, still 49 uA over the limit. What remains is spread over a dozen sense-amplifier and latch nets of 5 to 8 fF each, the array part of WBL (17 fF), and the gates of the sense amplifier's kickback dummies, which switch in every read. The next attempt has to change the circuit there, and then pass the sense-amplifier, differential and pattern rows again at every corner.

Attempt 5, the periphery sized to its margin: the sense amplifier lost its kickback dummies and most of its width (input pair 6 um, tail 3 um, latch pairs 1 and 0.5 um), the write driver lost its latch and with it WLE, the reference became one cell-size MS and MR, RWL and RWLD fall about 1 ns after SEN instead of at CLK's fall, and the column is 5.0 um wide. The current bench, split by block (the columns' VDD split between amplifiers and write drivers in the run folder), drew 237.5 uA at tt: control 58.5, RWL drivers 20.8, RWLD driver 21.5, WWL drivers from VDD 1.6, sense amplifiers 98.1, write drivers 22.2 and VWH 14.8 uA, with all 128 reads right. That meets the 250 uA row. That run used the first 5 um drawing, with 1 fF less on WBL than the committed one; in the clean-clone CI run of commit e03359a the bench drew 238.6 uA (amplifiers 97.6, write drivers 23.0, control 58.5, RWL drivers 21.7, RWLD driver 21.6, WWL drivers from VDD 1.6, VWH 14.8 uA). It misses the 200 uA budget: the amplifiers take about 98 uA against 60, the write drivers 22 to 23 against 12, the control 58.5 against 50 (its three kit delay chains, for the read end, the write window's end and PRE's return, draw about 15 uA) and the RWL and RWLD drivers 42 to 43 against 40. In the narrow column the periphery is 50 um tall, so the nets that switch in every read ride long trunks: ENB 10.2 fF, OUTP and OUTN 9.5 fF each, QB 9.1, QI 8.0, TAIL 7.1, XP and XN about 6 fF each, Q 11.5, and the write driver's M and MB 11.5 and 9.6 fF besides WBL's 29.9 fF. The tail's step also lifts both bit lines by about 200 mV in every read, charge that PRE then dumps. The next attempt has to shorten those trunks (a periphery two devices wide rather than one) and drive WBL from the amplifier's latch without the select's inner nodes.

## RBL of a '0' above its 30 mV budget

RBL reads 34 to 76 mV at SE for a stored '0' across the corners, against 30 mV in the budget. The charge comes from MR's channel, which forms when RWL rises and draws its electrons from RBL. The reference line has the same read device and rises by the same amount, so the '0' margin is not reduced. No change was made.

## Default largest step of ngspice

With `tran 0.02n stop`, ngspice limits the step to the print step, and the column bench took 20 ps steps throughout. Every bench now gives an explicit largest step (bench::tran).

## Operating point of the whole macro

The operating point of the macro took more than four minutes and needed gmin stepping, and the column's failed outright at ss_cold (-40 C), where a storage node behind an off write device has no usable DC path. Every macro and column bench now starts from zero with all supplies ramped in 15 ns (`uic`), followed by idle cycles and a conditioning read. With a 5 ns ramp and presets on storage nodes, the run stopped with "timestep too small" at a ladder tap during the ramp, so the ramp was lengthened. The boost and droop decks start the same way, because the operating point of a lone cell converged only through ngspice's transient fallback.

## Boost bench sensitive to the step size

At ngspice's default reltol of 1e-3 the boost ratio read 1.53, and with the loosened run-time tolerances 1.31. Both currents settle only at reltol 1e-4 (1.41, the same at 20 ps steps), so the boost deck sets reltol=1e-4 itself.

## Preset of a storage node

An `.ic` on SN alone did not hold: the MIM's plate node sits behind the kit's 55 mOhm series resistor and started at 0 V, so SN fell to 17 mV at once. The pattern bench presets both nodes of its drooped row.

## Sense amplifier at 0.68 V common mode

At the 1.08 V corners the PMOS-input amplifier does not decide, or decides late, with both inputs near 0.68 V, because its input pair has only about 0.38 V of gate drive there. RBLD stays between 0.25 and 0.55 V with the trim, so this common mode is not reached in operation. It is recorded, not fixed.

## Read select late at ss_cold

RSEL reaches 50% 1.59 ns after the clock at ss_cold, against about 1.2 ns in the plan. The CLKD delay that sets it is fixed by the PRE margin at ff_hot (0.21 ns). SE is placed from the measured RWL, so the sense timing is unaffected.

## Trapezoidal steps shrank the write window

To save time, the macro benches first ran with trapezoidal steps and trtol=20. The writeback bench then showed no restore at all: the storage nodes kept their drooped levels after the read cycle. A probe of the control block showed the write window (write_phase) only about 0.3 ns wide instead of 4 ns, because the end of the dlygate4sd3 chain followed its start almost at once. With Gear at the same tolerances, and at ngspice's defaults, the window is 92.0 to 95.9 ns in that cycle and every cell is restored. Gear with reltol=3e-3 and trtol=30 already shrank the window to 2.7 ns. The long benches then moved to Gear with reltol=2e-3 and trtol=20 (bench::fast_options), the loosest setting that kept that window as at the defaults. The RC window that followed needed more (see "Loose tolerances in the macro").

## Run time of the macro

A 20 ns cycle of the whole macro took about 45 s of one core with the first run-time settings (Gear, KLU, loosened tolerances) on an idle machine, and about 60 s with all eight cores busy. The first pattern bench read every row twice (99 cycles), which would have taken about 100 minutes a run. The second check of every bit is now the storage node's level after the writeback, which needs no second read (67 cycles with the idle cycles and the conditioning read), so a pattern run took about 65 minutes with all cores busy, and the whole sign-off run 128 minutes on 8 cores.

A count of the transient's time points per nanosecond showed where the time went: about 12 points per ns for 5 ns after every clock edge, idle cycles included, while the sixteen dlygate4sd3 cells of the write window passed each edge along. Twelve of them now make way for one RC delay (rppd and MIM). The benches' inputs now change 1 ns after the rising edge, among the clock edge's own events, instead of 3 ns before it, and SE falls with the clock. A 121 ns run of the writeback deck (power-up and five cycles) took 7483 Newton iterations with the old control and the loose settings, and takes 4916 with the RC delay, the new input timing, the same settings and a 0.3 ns largest step. The pattern run also took over the writeback bench's drooped row, and the differential bench reads two columns at once. A pattern run is still over the 20 minutes planned for one run.

## Loose tolerances in the macro

The column benches' loose settings (reltol=2e-3, trtol=20, chgtol=1e-15) integrated the new RC of the write window badly: at tt the window closed after 3.0 ns instead of 4.2 ns. With the largest step cut to 0.3 ns it closed after 4.0 ns, but the runs then lost writes. In the current bench the write driver's latch of every '1' column fell to '0' in one write cycle, while WWL was still high: a single 0.3 ns step across the falling WLE edge settled the latch in the wrong state, although both its inputs stayed at '1'. The pattern run at tt lost 8 writebacks in the same way, and chgtol=1e-14 with trtol=20 wrote a '0' over a drooped '1'. The macro benches were then moved to ngspice's default tolerances (Gear, KLU), which keep the window within 0.1 ns of a tight run (reltol=1e-3, chgtol=1e-16). The sign-off run at those defaults failed in two ways. At ss_cold the pattern run stopped at 696 ns with "timestep too small" in the internal node of a bench input buffer, and with abstol=1e-10 and vntol=1e-5 added it stopped at 8.7 ns, at a VDUM ladder tap during the power-up ramp. At sf_cold the latch flip came back in one read cycle: Q read '1' in all eight '1' columns of row 2, and the writeback stored '0' in every one of them (1016 of 1024). The default chgtol of 10 fC is more than the whole charge of a latch node, so the step-size control does not see such a node jump. A run tight enough to see it (chgtol=1e-16) costs three to four times as long.

So the design was changed instead: WLE now closes about 1 ns after the write window, once WWL is low (two more dlygate4sd3 after the window end), and the moment at which the latch closes no longer meets an open row. The macro benches went back to the loose settings, which had run the pattern at ss_cold with the earlier control, and keep the 0.3 ns largest step for the RC.

## Drawing the column

Each DRC or LVS failure below took more than one try while layout/column.tcl was written. The checks are signoff's (the kit's KLayout deck, Magic's extraction and netgen).

| check | what failed | cause | fix |
|---|---|---|---|
| LVS | PMOS in tied wells came out as pnpMPA devices, and SEN and WB lost their gates | ties drawn with Magic's ptap and ntap types made its GDS add SUBCUT under every substrate tie and nBuLay over every well with a tie | ties are drawn as psubdiff and nsubdiff with their contacts |
| LVS | RWL missed its MR gates and VDUM one MS gate | with viagate 0 the generator's gate pad reaches only 0.08 um around the contact, and straps that started 0.1 um away missed it | straps run through the pad, and the VDUM strap reaches the last gate |
| LVS | floating wells | PMOS rows on either side of a routing channel got separate wells with no tie | one well covers each run of PMOS rows |
| LVS | VDUM shorted to VSS | the reference row's substrate tie sat under the VDUM gate strap | that tie was removed; the bit rows tie the substrate every 3.4 um |
| LVS | open nets in the periphery | a Tcl dict lappend given two keys built a flat list, so each track spanned only its net's last stub | tracks are keyed by channel and net together |
| DRC V1.c, V1.c1 | 376 markers | 0.2 um wires leave only 5 nm of Metal1 around a 0.19 um Via1 cut | every Via1 gets a 0.21 x 0.29 um Metal1 landing |
| DRC M1.b | about 60 notches | 5 nm steps between wires and landings, straps 20 nm from gate pads, the storage-node strap under MS's gate pad, and the WBL via 0.145 um from MW's wide gate pad | wires of 0.21 um, straps flush with the pads, the WBL via moved up 50 nm and the storage-node strap lowered |
| DRC M2.b, V2.b | two Via2 65 nm apart | a gate stub and a contact stub of one net 0.255 um apart | the second stub joins the first with a Metal2 bar and no via, and bars run only from stub to stub so they keep their space to the next column |
| DRC pSD.k, M1.d, M3.d | minimum areas | small ties, MW's source pad and short tracks | ties of 0.5 um, a pad on MW's source, contact drops of 0.28 um, tracks of at least 0.75 um |
| DRC V2.c1 | via end cover | the bit-line lanes ended at their Via2 | the lanes run 0.145 um past it |
| the script's own spacing check | stubs from opposite sides on adjacent tracks 0.16 um apart | 0.45 um track pitch | 0.5 um track pitch, and the two devices of the NMOS latch pair and of the output latch's NMOS pair swap places |


## Trim on the extracted column

The first retention-aware ladder, 0.49 to 0.77 of VDD, was centred on balance points from a loose scan with an ideal VDUM on the schematic. On the extracted column tt and sf then landed midway between two codes (tt codes 3 and 4 at 303.8 and 302.2 mV), a 1.6 mV lead that a small change of the netlist could flip. A second ladder, 0.465 to 0.745 of VDD in steps of 4%, gave leads of at least 11.7 mV on that column, but after the periphery was compacted and the column benches took the narrowest write window, tt and sf were down to 2.4 and 2.5 mV again. A third ladder, 0.492 to 0.751 of VDD in steps of 3.7%, was placed from the balance points of that run, and its trim search led by 19.6 mV or more at every process. The trim's own tolerances were a second cause: the column benches' loose settings moved the margins by 28 mV and ngspice's defaults by 13 mV against a run at reltol=1e-5, so the trim runs at reltol=1e-4 and chgtol=1e-16, within 1.5 mV of it at 30 s a code.

The present ladder came with the macro's reference surroundings in the column benches (the other columns' reference lines on VDUM and RWLD, the macro's VDUM decoupling, SE through the control's sense gate). They raised RBLD at SEN by a few mV and moved ss to midway between codes 5 and 6, with worse margins of 247.3 and 246.8 mV in the first `make trim` run, a 0.5 mV lead. The taps moved 0.2 of a step lower, to 0.485 to 0.744 of VDD, by shortening the bottom resistor and lengthening the top one by 0.65 um, so the step and the ladder's current stay. The next `make trim` chose the committed codes again, with leads of 31.4 (tt), 11.9 (ss), 32.0 (ff), 21.2 (sf) and 19.4 mV (fs).

## Retention below its 80 us target

The design target before drawing was 80 us at ff_hot for the worst of 8 samples. Attempt 1, the first retention-aware ladder (ff at 0.53 of VDD): the worst sample read right at 60 us and failed at 80 us. Attempt 2, the second ladder (ff at 0.506 of VDD) with the column before its compaction: the worst sample read right to 84 us and failed at 88 us on a 4 us sweep, while the row's own hold points (at most 25% apart) gave 72 us. Attempt 3, the third ladder (ff at 0.529 of VDD) on the compacted drawn column: `make retention TEMP=85` on commit 20976ae gives 72 us for the worst sample (first failure at 76 us) and 84 us for the best, and four of the 8 samples fail before 80 us (record in doc/datasheet.md). The trim criterion works at 27 C, where a '1' droops far less than at 85 C, so at ff_hot about 330 mV of '0' margin goes unused while the '1' runs out, and the sense amplifier needs about 50 mV in a bad sample. A lower ff code would add retention, but the trim rule does not choose it, so the rule stands as specified and the target stays missed after three attempts. The retention row (20 us) is met with 72 us in every sample. With the macro's reference surroundings and the present ladder (ff at 0.522 of VDD) the row's hold points give 72 us in 7 samples and 90 us in one (CI run of commit 484661d); the fine sweep was not rerun.

## Open ladder tap in the power-up ramp

In the sign-off run of commit 595133b, sample 4 of the retention row and sample 4 of the differential row at ff_hot stopped at 6.7 ns with "timestep too small" at vdum_tap0, an unused tap of the bench's VDUM ladder, while the supplies ramped up. Both runs draw the same resistor mismatch, and the new ladder's segment lengths brought it out. The bench's VDUM source now puts a 2 x 2 um MIM on every unused tap, as it already had on VDUM itself. That does not move any DC level. The pre-run of the failing retention deck then passed the ramp, and so did the failing differential deck, and the retention row was run again on all 8 samples of commit 1ab105f (72 us in each). Dropping abstol and vntol from the loose run settings also got past the ramp, but would have changed every column bench. Once VDUM reached its tap through a 0 V source that measures the tap's current, the used tap, which had no MIM, stopped differential sample 15 at sf_cold the same way at 12.6 ns in the CI run of commit 484661d. Every tap now has its MIM, and the 16 sf_cold samples ran on commit f131f88.

## Mismatch pattern runs that showed no mismatch

The first `make corners` run on commit 20976ae read 1024 of 1024 bits in each of its four mismatch samples (two at tt, two at fs_hot), but signoff judged the pattern_mismatch row not measured: the pattern bench printed counts alone, and two samples with equal counts do not show that the mismatch acted. The bench now also prints the lowest '1' and the highest '0' storage level after writeback (lowest_one_mv, highest_zero_mv). Replayed on the logs of that run, they differ between the samples (lowest '1' 1138.8 and 1137.9 mV at tt, 1013.5 and 1014.6 mV at fs_hot, against 1141.9 mV for the nominal tt run). `make corners` on commit 0132b3d then judged the row met, with 1024 bits in each of the four samples.

## Model retention from an exponential droop

The first model let a held level relax exponentially toward an asymptote, fitted on the cell's storage level after 0, 20 and 40 us of hold. At ff_hot the fit put the '1' asymptote at 0.70 V, above the level at which the column's read still clears the reference, so the model's retention came out longer than its 2 ms sweep, while the extracted column fails after 72 to 90 us. The storage gate's tunnelling current grows exponentially with its voltage, so a held '1' follows S(0) - slope x ln(1 + t / knee) instead, with no floor. That law fits all six simulated levels of the cell within 9.2 mV at ff_hot (0.3 mV at tt), and the model's retention at ff_hot became 65.5 us.

## Planted write-device fault lost the column's net names

The first patch drew MW as sg13_lv_nmos in the cell's schematic alone. The column's layout then no longer matched its schematic, so its extracted netlist kept the layout's own net names, and the model bench stopped because it found no storage node and no RBL by name. The fault now draws MW as sg13_lv_nmos in the column's layout script and the cell's schematic alike, and its [[fault]] entry rebuilds the layout first. The extracted column then matches, and the model bench at ff_hot runs and gives a retention of 0 us.

## Measure names that shadow node voltages

The model bench first named its measures after the nets (rwl4 for RWL's crossing in read 4). ngspice keeps node voltages as vectors of the same names, so the measure result rwl4 replaced the voltage of row 4 and the next measure on it failed with "out of interval". Every measure of that bench now starts with t_ or at_.

## Write window and latch end at the crossed corners

`make crossed` on commit 20976ae found the write window narrower than 3 ns at three cold crossings (2.67 ns at ss_cold_bcs, 2.86 ns at ff_cold, 2.94 ns at fs_cold), because the timer's RC end runs fast with bcs passives at -40 C while the window's gate-delayed start runs slow. It also found WLE closing 49 ps and PRE returning 58 ps before WWL had fallen to 10% at ff_hot_wcs (8 ps and 4 ps after it at ff_hot), because both came from one chain of delay cells, which run fast at 1.32 V while the WWL driver's fall barely speeds up with VDD. Lengthening that chain was not possible as it was, since PRE already came back only 0.83 ns before the next rising CLK at ss_hot with 55% duty. Each attempt was run in control_timing, first on a shortened copy of the bench (not committed) and then on the full bench:

1. The read phase ends one gate after CLK falls (an and2 with clock_addr as the last stage of the read-clock chain), so the window opens up to 1 ns sooner at ss, plus one more dlygate4sd3 for WLE and a separate dlygate4sd1 for PRE. Windows were 3.47 to 5.6 ns and WLE closed 0.25 ns after WWL at ff_hot_wcs, but PRE came back only about 0.1 ns before the next rising CLK at ss_hot: the lv delay cells slow down about twice as much as the WWL fall from ff to ss.
2. A chain of one dlygate4sd1 and three dlygate4sd3 with a 188 um timer: ss_hot and ss_cold gave three wrong selects, because PRE was not yet above half VDD 0.5 ns before the next rising edge.
3. PRE through a buf_1 after the WLE tap, the window start's dlygate4sd1 removed and a 180 um timer: every corner passed, but PRE followed WLE by only 25 ps at ff_hot_wcs.
4. The committed control (commit aae7d5a): WLE closes a buf_1 and three dlygate4sd3 after the window, whose delay grows 1.7 times from ff_hot to ss_hot, close to the WWL fall's 1.8, and PRE returns a dlygate4sd1 after that. At the five corners and the seven crossings the window is at least 3.190 ns (ff_cold), WLE closes at least 0.203 ns and PRE returns at least 0.291 ns after WWL is low (ff_hot_wcs), the window ends at least 2.792 ns before the next rising CLK (ss_hot), and PRE stays above 90% of VDD for at least 1.303 ns between two reads (ss_hot), where a standalone deck gives 0.67 ns for one predischarge NMOS to take 40 fF from 1.08 V to 10 mV. Three project rows now hold the order and the predischarge at the five corners.


## VDUM decoupling in the macro

Each read lifts VDUM through the storage gates of the sixteen reference cells as RWLD rises. Only the benches held a decoupling MIM on VDUM (20 x 20 um), and a whole-macro run with it still had VDUM 54 to 64 mV high at SE. The MIM now sits in the macro (XVDUMDEC, written by design/generate.tcl), and the bench drives the pin from the ladder tap alone. Its size came from two short macro runs of eight cycles with three reads (a scratch bench, not committed), with VDUM from the trimmed ladder tap. A 30 x 30 um MIM let VDUM rise by 28.5 mV at tt and 33.2 mV at ff_hot from before the read to SEN. A 45 x 45 um MIM (about 3 pF) cut that to 13.7 and 16.2 mV, and that size was kept.

## VDUM not settled at the first read

Behind the tap's 30 kOhm the macro's 3 pF settles with a time constant near 90 ns, too slow to start from 0 V at power-up. In the first attempt the ladder was on from the start and VDUM started at the sample's settled level, found by a 2 ns pre-run from the tap's current. The access bench at tt still had VDUM 20.4 mV low at its first read (the distance is the tap's current times its source resistance). At the first time step the MIM shares its charge with wire loads on VDUM that start at 0 V, which cost 11 mV, and the supply ramp pulled VDUM down by about 15 mV more. Now two pre-runs run to 19 ns, just past the ramp, from two starts 20 mV apart (bench::settle_vdum). Both shifts hardly depend on the start, so the start that leaves VDUM at its settled level at 19 ns follows from a straight line. The same access bench then read with VDUM 0.24 mV from its settled level. An initial condition on the used tap as well as on VDUM, the two ends of the 0 V source that measures the tap's current, stopped ngspice with "out of memory", so the used tap has none.

## Model sense time with a light SEN

Once the column benches drove SEN through the control's sense gate and driver, with the SEN load of sixteen columns, the column's read access grew by the SE-to-SEN delay (5.855 ns at tt). The model takes SE to SEN from the same bench, but it still timed the sense amplifier with SEN driven by a buffer that carried two amplifiers. Its sense time was therefore short, and model_agreement_corners missed its 5% at ss_cold with 5.04% (model 6.050 ns, transistors 6.371 ns). The model bench now drives the timed amplifiers' SEN through the same sense gate and driver, loaded with fourteen more amplifiers and sixteen columns' SEN wire. The agreement at ss_cold went to 3.09% and at tt to 2.03%.

## Reference loads in the column configuration

The access bench of signoff/column.toml needs the reference cells, predischarge and sense amplifiers that stand for the other columns. With those blocks in the bench's cell list, the analog configuration judged read_access "met on the schematic" and failed it, because the blocks have no layout of their own. They are loads of the bench and not the column under test, so they now come in through the configuration's [spice] include, as the row drivers and the row load already did. The configuration then passed with the access at 6.383 ns at ss_cold.

## Synthesis hung in CI

A clean-clone CI run stopped in the refresh controller's synthesis, right after Yosys extracted the netlist for the ABC step of its generic synth pass, and sat there until the bench's 20-minute time-out, while the same flow alone finished in 2.8 minutes with the same figures. Yosys 0.69 keeps its own yosys-abc process alive between ABC runs and waits on a pipe for ABC's prompt, so a prompt that never arrives stops synthesis for good. For any other ABC executable Yosys starts a fresh ABC for every run and reads it to the end, so the flow now names ABC through a wrapper (SYNTH_SCRIPT in flow/config.mk, flow/refresh_synth.tcl, flow/refresh_abc.tcl). A trace of the processes that synthesis started shows the wrapper running with a script file for both ABC runs, and the synthesised netlist is unchanged byte for byte. As a second guard, flow/refresh_flow.tcl runs synthesis under a 4-minute limit, kills it with its Yosys and ABC processes when the limit expires, runs it once more with a line in the bench's output, and fails the bench if it hangs again. A copy of the flow with a 20 s limit and an ABC that never answers retried once and failed the second time.

The hang never happened on this machine, so five runs of the flow alone show that the change breaks nothing, not that it removes the hang. They ran one after another while the column and macro benches kept the 8 cores busy (load 2.5 to 8.5), with the shell wrapper that came first:

| run | wall time | retry | setup slack | hold slack | route violations | cells |
|---|---|---|---|---|---|---|
| 1 | 196 s | no | 9.209 ns | 0.118 ns | 0 | 507 |
| 2 | 183 s | no | 9.209 ns | 0.118 ns | 0 | 507 |
| 3 | 166 s | no | 9.209 ns | 0.118 ns | 0 | 507 |
| 4 | 205 s | no | 9.209 ns | 0.118 ns | 0 | 507 |
| 5 | 165 s | no | 9.209 ns | 0.118 ns | 0 | 507 |

The wrapper was then rewritten in Tcl, and a sixth run with it gave the same figures.

## Drooped row at ss_cold with VDUM settled

Attempt 1 (the macro's reference surroundings, commit 484661d): the pattern bench's drooped row reads 8 of 16 cells right at ss_cold and writes the other 8 back as '0', so writeback_restore and writeback_read miss at that corner and hold 16 of 16 at the other four. The 8 are the '1' cells, preset to VDD - 0.3 V, which settle near VDD - 0.4 V (about 0.68 V) once the storage gate has its share. On the model's read map at ss_cold (extracted column) RBL reaches ss's RBLD of 285 mV only with a stored level of about 0.70 V, so those cells read as '0'. The rows were met before only because VDUM sat 77 mV below its tap at that read, as it had not settled. A '1' at ss_cold droops by about 10 mV in 20 us (the model's 0.53 mV/us), so in use no cell reaches that level there, but the rows' preset stays as it is. The rows are pending. The fix must come from the reference's place at ss or from the sense amplifier's threshold in the column, both of which are redone with the periphery.

Attempt 2 (the periphery sized to its margin): the ss code moved from 6 to 5 in the new trim search, and the amplifier's threshold in the column is now within a few mV of zero instead of needing 41 mV or more for a '1'. A short copy of the pattern deck at ss_cold, cut after the drooped row's read and with the SE and VDUM pre-runs' measures left out by mistake (so SE came 4.1 ns after RWL instead of 5.0, which leaves a '1' less signal, and VDUM started at its tap's nominal level), read all 16 drooped cells right and left fresh levels (a '1' at 1.014 V, a '0' at -0.08 V 19 ns into the cycle). The rows are off the pending list, and the sign-off run checks them at every corner.

## CI time with the macro's reference surroundings

The clean-clone CI run of commit 484661d took 111 minutes, against 93.5 minutes before (836 CPU-minutes of runs). The other columns' sense amplifiers on SEN cost about 12% of each column run, and the two 19 ns pre-runs of VDUM at a 0.1 ns step another 12%. The trim took 10.7 minutes a corner, against 5.7 before, and the control and trim runs started last, after all 80 differential runs. Commit f131f88 takes VDUM's second pre-run from the SE pre-run and runs the pre-runs at each bench's own step (a differential run at tt from 144 to 127 s), and lists the control and trim rows first among the project's rows. The clean-clone CI run of commit 4ef4cd2 then took 96.1 minutes and 711 CPU-minutes, with the pattern runs at 49.4 to 54.0 minutes.

## Decision threshold of the sense amplifier in the column

The first column needed far more than 40 mV of RBL - RBLD at SE to read a '1' in the retention bench at ff_hot. We measured it with the threshold bench (two columns, rows preset to storage levels whose RBL - RBLD at SE steps by 4.5 mV from -31.5 to +31.5 mV, read upwards after a '1' and downwards after a '0') on the schematic column, nominal devices, with the smaller amplifier of this periphery. Three causes showed up, one after the other.

- Without the kickback dummies, the tail's step lifted RBL by about 225 mV and RBLD by about 160 mV at tt, because the reference's four MS and four MR held more capacitance on RBLD than one cell holds on RBL. Every read at down to -29 mV read '1'. With dummies on the enable node the sign turned, as in the first column: a band of 13.7 mV with 2 um dummies, 27.4 mV with 3 um, and a '0' at +20 mV with 4 um (tt).
- A reference of one cell-size MS and MR loads RBLD like the selected cell loads RBL, so the step is common to both lines. Without dummies the band fell to 0.1 mV at tt, ss_cold, sf_cold and fs_hot.
- At ff_hot a read at -24 mV after a '1' still read '1'. The input pair's drains kept the last decision's levels (0.15 and 0.37 V) through the predischarge, so the next step kicked the lines unequally. Shorting the two drains while SEN is low (or resetting them to VSS, which gave the same) brought the band at ff_hot to 0.2 mV.

The column now has the cell-size reference and the shorted drains, with no dummies. The lone amplifier's 0.5 V common-mode read at ss_cold then resolved in 1.50 ns against its 1.5 ns row, so the input pair went from 4 to 6 um (1.38 ns). The figures over mismatch and on the extracted column are in the datasheet.

## Storage node coupled to WBL in the 5 um column

The first drawing of the 5 um column coupled each storage node to WBL by 0.50 fF of wire (0.097 fF in the 8 um column), because WBL's Metal1 stub to the write device ran 0.19 um beside SN's Metal1 for about 2.3 um, and SN ran under the WBL lane. SN holds about 7 fF, so a stored level followed WBL by about 5%. Now that WBL takes the amplifier's Q in every read, the threshold bench showed it: a row read after a '0' sat about 60 mV lower than the same level read after a '1', and the first extracted threshold runs could not place levels on both sides of the flip. The cell now brings WBL in under the WWL row line, runs SN over the write device, and puts a VSS shield on Metal1 between the two. The coupling is 0.023 fF a cell, at the cost of about 1 fF more on WBL (29.9 fF).

## Planted write-device fault after the redraw

The clean-clone CI run of commit e03359a met every row but droop, which is pending, and the drawn column's configuration passed, but the macro's configuration ended in SIGNOFF FAIL: the planted fault that draws MW as sg13_lv_nmos patches layout/column.tcl as well as the cell schematic, and its hunk no longer matched the redrawn script (the device line now ends in conn_gates 1, and it moved by twenty lines). The patch was taken again against the present script in commit c40871e. The macro's faults check of that commit, run alone on a clean clone, applied it and the patched model bench at ff_hot gave a '1' droop of 4.2 x 10^6 mV/us and a model retention of 0 us, so model_retention fails as it must; the check's clean run of the rows was stopped unfinished. The missing-strap patch had been taken again with the redraw and was caught in the same run.

## Model sense time without the column's inner wire

With the smaller amplifier, make model on commit 9fdc8e9 gave model_agreement_corners of 6.29% at ss_cold and 5.81% at fs_hot, against 5%: the model read 0.2 to 0.4 ns fast. Its sense block put the extracted wire on the bit lines only, while in the 5 um column the amplifier's inner nets carry 6 to 10 fF each and Q 11.5 fF. Raising the bit lines' source resistance from 20 to 200 kOhm moved the sense time by under 0.02 ns, so that was not the cause. The block now takes the extracted column's wire of each inner net and of Q to ground (benches/model.tcl), the sense time at ss_cold went from 0.70 to 1.21 ns for a '0', and the agreement is 0.76 to 1.59% over the corners.

## Fewer reads on time at 0.9 V

On the periphery sized to its margin the stretch row pattern_low_voltage fell from 776 to 544: every writeback was still fresh, but only 32 of 512 reads had Q within 10% of its rail at the 9.5 ns strobe (264 before). At 0.9 V the first read after any cycle that was not a read raised RWL 2.63 ns after CLK, 0.44 ns later than a read after a read, because PRE waited for the RE and WE flops and the read phase waits for PRE. SE is placed from that slowest read, so every read reached SEN 8.3 ns after the edge, and a '0', which goes through one more gate of the amplifier's NOR latch, reached 10% of VDD only at 10.0 ns. The control now releases PRE through a kit clock gate (sg13g2_lgcp_1) that latches RE and not WE while CLK is low, and the read groups are decoded from the address flops ahead of the phase, so the phase meets a nand2 instead of a four-high nand4. CLK to RWL at 0.9 V went from 2.67 to 1.84 ns (control_timing at tt and 0.9 V) at a cost of 1.7 uA in the control at tt and 1.2 V, and the pattern at 0.9 V gave 1024 of 1024 with every Q within 17 mV of its rail at the strobe (`signoff sim` of the pattern bench at tt and 0.9 V before commit).

## Model at the macro's own timing

The model took CLK to RWL from the column benches, whose row select rises at the latest corner's time (1.76 ns), so t_rwl_ns was 2.0 ns at tt where the macro's RWL reaches 50% 1.14 ns after CLK. A testbench that placed SE 5.0 ns after the macro's RWL was then 0.86 ns ahead of the model's placement, and the model returned X on every read. Its Q also followed SE by the sense time alone, without the 0.18 to 0.37 ns that SE takes through the control's sense gate and driver into sixteen columns, and it decided with the specification's 40 mV where the amplifier in the column resolves a few mV. The model bench now runs two reads of the whole macro and takes both delays from them, the band comes from the threshold runs in the bench's own column, and model_timed_reads counts the bits that the model returns X or wrong with SE 5.0 ns after the macro's RWL.

## Refresh interval above the retention

The controller applied any refresh_interval. At the all-ones code 63 a row waited 1008 cycles with no traffic and 1011 with waits, past the 1000 cycles of 20 us, and at 1 to 3 two requests merged while one still waited, so a row waited 64 cycles at interval 1 against the stated 19. The interval is now clamped to LONGEST_INTERVAL (62), the datasheet states the wait at every interval, and refresh_bench runs 0, 1, 2, 3, 62 and 63 and requires every run to reach its bound and never pass it.

## Retention long at ff_hot

The stretch row retention_long asks for 100 us at ff_hot over 8 samples. Attempts 1 to 3 at the former 80 us target are in "Retention below its 80 us target"; on the 5 um column, with the trim of that note, the worst sample read right at 90 us and failed at 112 us, with its '1' 10.2 mV below RBLD there while the '0' kept 390 mV. Attempt 4: the trim keeps a 180 mV reserve on the '1' side (trim/trim_search.tcl), since a '1' of ff loses about 330 mV more margin by 112 us at 85 C than in 20 us at 27 C, and the ladder's taps moved 2.3 steps lower so every code keeps a spare code at each end and a lead of at least 10 mV. ff sits 85 mV lower at 1.32 V. The worst of samples 1 and 2, which held the former worst sample, reads right to 175 us (`signoff sim` of the retention bench at ff_hot before commit), and the differential at ss_cold and sf_cold, where the '0' side lost most, is at least 133.8 mV over 16 samples with no wrong decision.

## Stiff loop at the used ladder tap

In the CI run of commit 70c8a5f the pattern at sf_cold, the first run on code 4 of the lower ladder, stopped with "timestep too small" at vdum_tap4, in the VDUM pre-run at 11.8 ns and in the main run at 475 ns. The used tap's 2 x 2 um MIM and the macro's MIM on VDUM were joined by the 0 V source that measures the tap's current, and with their 55 mOhm series resistors the two made a loop with a femtosecond time constant. A 1 kOhm resistor between the tap and the source parts them (bench::vdum_source). The failing deck then ran past 510 ns in a run cut short at 520 ns, and so did the same deck without the used tap's MIM or with rshunt on every node. The 1 kOhm lowers VDUM by at most 2.2 uV at the macro's largest mean current of 2.2 nA. In the CI run of commit f441ec1 the pattern at sf_cold read 1024 of 1024, with 16 of 16 drooped cells restored.
