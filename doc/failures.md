# Design failures

Each note gives what failed, why, and what was done. Attempts at a limit that is still missed are numbered.

## Storage node on the gate alone droops too fast

The first cell stored its bit on the MS gate alone. The characterisation of MS (benches/devchar.sp) gives a gate current of 3.0 nA/um2 at 1.2 V and ff_hot (1.07 nA/um2 at 1.0 V), which would pull a '1' down by more than 1 V in 20 us. A MIM capacitor (cap_cmim, 2 um x 2 um, about 6 fF) was added from SN to VSS, so the thin gate holds about a third of the storage capacitance.

## Droop at ff_hot above its 300 mV budget

The gate share that sets the boost also sets the tunnelling droop, so the two pull against each other. Three sizings were simulated with a '1' written through MW and held with WBL low at ff_hot, and the boost ratio at tt (RBL at 100 mV):

| attempt | MS (W/L, um) | MIM side | droop in 20 us | boost ratio |
|---|---|---|---|---|
| 1 | 0.3/0.4 | 2.0 um | 417 mV | 1.41 |
| 2 | 0.3/0.4 | 2.2 um | 400 mV | 1.36 |
| 3 | 0.3/0.4 | 2.5 um | 374 mV | 1.27 |
| 4 | 0.3/0.3 | 2.5 um | 313 mV | 1.21 |

Attempts 3 and 4 fail boost_ratio, a binding row. Attempt 2 meets it by 5% in a bare-cell sweep and would lose about 2% more to the bench's real WWL driver and buffers, which is too thin, so attempt 1 stands and the droop row stays pending with 417 mV. Attempt 1 is the committed cell under signoff (droop bench at ff_hot, boost bench at tt). Attempts 2 to 4 come from bare-cell sweeps in plain ngspice with the same devices, ideal drive and reltol=1e-4 (attempt 1 reads 1.44 there). Whether 417 mV still reads correctly after 20 us is the retention bench's question.

## RBL of a '0' above its 30 mV budget

RBL reads 34 to 76 mV at SE for a stored '0' across the corners, against 30 mV in the budget. The charge comes from MR's channel, which forms when RWL rises and draws its electrons from RBL. The reference line has the same read device and rises by the same amount, so the '0' margin is not reduced. No change was made.

## Default largest step of ngspice

With `tran 0.02n stop`, ngspice limits the step to the print step, and the column bench took 20 ps steps throughout. Every bench now gives an explicit largest step (bench::tran).

## Operating point of the whole macro

The operating point of the macro took more than four minutes and needed gmin stepping. The macro benches now start from zero with all supplies ramped in 15 ns (`uic`), followed by idle cycles and a conditioning read. With a 5 ns ramp and presets on storage nodes, the run stopped with "timestep too small" at a ladder tap during the ramp, so the ramp was lengthened.

## Boost bench sensitive to the step size

At ngspice's default reltol of 1e-3 the boost ratio read 1.53, and with the loosened run-time tolerances 1.31. Both currents settle only at reltol 1e-4 (1.41, the same at 20 ps steps), so the boost deck sets reltol=1e-4 itself.

## Preset of a storage node

An `.ic` on SN alone did not hold: the MIM's plate node sits behind the kit's 55 mOhm series resistor and started at 0 V, so SN fell to 17 mV at once. The writeback bench presets both nodes.

## Sense amplifier at 0.68 V common mode

At the 1.08 V corners the PMOS-input amplifier does not decide, or decides late, with both inputs near 0.68 V, because its input pair has only about 0.38 V of gate drive there. RBLD stays between 0.25 and 0.55 V with the trim, so this common mode is not reached in operation. It is recorded, not fixed.

## Read select late at ss_cold

RSEL reaches 50% 1.54 ns after the clock at ss_cold, against about 1.2 ns in the plan. The CLKD delay that sets it is fixed by the PRE margin at ff_hot (0.24 ns). SE is placed from the measured RWL, so the sense timing is unaffected.

## Run time of the macro

A 20 ns cycle of the whole macro takes about 30 s of one core with the fast settings (trapezoidal steps, KLU, loosened tolerances) and more than 60 s with ngspice's defaults. The 99-cycle pattern therefore takes about 50 minutes a run, against the 20 minutes planned. See the run-time table in doc/datasheet.md.
