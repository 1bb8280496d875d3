* column sense amplifier
.subckt gc_sense_amp SEN INP INN Q VDD VSS

* enable inverter
* Wide NMOS so ENB falls fast and the tail turns on early.
XSENP ENB SEN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XSENN ENB SEN VSS VSS sg13_lv_nmos w=1u l=0.13u

* tail
* With the input pair it meets the 1.5 ns resolve at 0.5 V common mode and ss_cold (1.38 ns);
* 4 um gained about 0.01 ns there.
XTAIL TAIL ENB VDD VDD sg13_lv_pmos w=3u l=0.13u

* input pair
* 1.2 um2 each for about 3 mV of pair sigma. The width is set by the 0.5 V common mode at
* ss_cold, where two PMOS stack under the tail at 1.08 V and -40 C.
* There are no kickback dummies: the reference cell loads RBLD like one cell loads RBL, so
* the tail step lifts both lines alike.
XINP XP INP TAIL VDD sg13_lv_pmos w=6u l=0.2u ng=2
XINN XN INN TAIL VDD sg13_lv_pmos w=6u l=0.2u ng=2

* PMOS latch pair
* 1 um: the first amplifier's 4 um pair loads OUTP and OUTN, and with it the 0.5 V common-mode
* read at ss_cold resolved 0.4 ns later.
XLPP OUTN OUTP XP VDD sg13_lv_pmos w=1u l=0.2u
XLPN OUTP OUTN XN VDD sg13_lv_pmos w=1u l=0.2u

* NMOS latch pair, longer than minimum against the length spread
XLNP OUTN OUTP VSS VSS sg13_lv_nmos w=0.5u l=0.3u
XLNN OUTP OUTN VSS VSS sg13_lv_nmos w=0.5u l=0.3u

* reset while SEN is low
* The pair's drains are shorted as well. Left alone they keep the last decision's levels,
* about 0.2 V apart, which kicked the next read's lines unequally and made a '1' read after
* a '1' with RBL 24 mV below RBLD (ff_hot).
XROP OUTP ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XRON OUTN ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XEQX XP ENB XN VSS sg13_lv_nmos w=0.3u l=0.13u

* NOR latch, set by OUTP and reset by OUTN
* 1 um NMOS inputs flip it as soon as an output passes a threshold.
XS1A S1 OUTP VDD VDD sg13_lv_pmos w=1u l=0.13u
XS1B QB QI S1 VDD sg13_lv_pmos w=1u l=0.13u
XS1C QB OUTP VSS VSS sg13_lv_nmos w=1u l=0.13u
XS1D QB QI VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XS2A S2 OUTN VDD VDD sg13_lv_pmos w=1u l=0.13u
XS2B QI QB S2 VDD sg13_lv_pmos w=1u l=0.13u
XS2C QI OUTN VSS VSS sg13_lv_nmos w=1u l=0.13u
XS2D QI QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* output driver for the write driver's select and the output wire
XQP Q QB VDD VDD sg13_lv_pmos w=2u l=0.13u
XQN Q QB VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends gc_sense_amp
