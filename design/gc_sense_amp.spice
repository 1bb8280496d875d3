* column sense amplifier
.subckt gc_sense_amp SEN INP INN Q VDD VSS

* enable inverter, small so sixteen amplifiers load SEN by a few fF
* wide NMOS so ENB falls fast and the tail turns on early
XSENP ENB SEN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XSENN ENB SEN VSS VSS sg13_lv_nmos w=1u l=0.13u

* tail, sized to limit the current at low common mode, which keeps the
* input pair's gm/I (and so the gain over the latch offset) up near 0.1 V
XTAIL TAIL ENB VDD VDD sg13_lv_pmos w=3u l=0.13u

* input pair, 1.6 um2 each for about 2 mV threshold sigma, and wide for
* current at 0.5 V common mode and 1.08 V supply. Four fingers halve the drain.
XINP XP INP TAIL VDD sg13_lv_pmos w=8u l=0.2u ng=4
XINN XN INN TAIL VDD sg13_lv_pmos w=8u l=0.2u ng=4

* kickback dummies: their channels vanish as the input channels form, so
* the tail step does not pull the bit lines up. A separate inverter lets
* ENBD fall with the tail rise, and 6u cancels most of the input charge.
XDIP ENBD SEN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XDIN ENBD SEN VSS VSS sg13_lv_nmos w=1u l=0.13u
XDMP ENBD INP ENBD VDD sg13_lv_pmos w=6u l=0.2u ng=2
XDMN ENBD INN ENBD VDD sg13_lv_pmos w=6u l=0.2u ng=2

* PMOS latch pair, the largest offset term in mismatch runs, so 0.8 um2 each
XLPP OUTN OUTP XP VDD sg13_lv_pmos w=4u l=0.2u ng=4
XLPN OUTP OUTN XN VDD sg13_lv_pmos w=4u l=0.2u ng=4

* NMOS latch pair, longer than minimum against the 2 nm length spread
XLNP OUTN OUTP VSS VSS sg13_lv_nmos w=1u l=0.3u
XLNN OUTP OUTN VSS VSS sg13_lv_nmos w=1u l=0.3u

* output reset while SEN is low, minimum width to keep the outputs light
* XP and XN are left without reset: they settle a threshold above the
* outputs, which saves the first charging phase at high common mode
XROP OUTP ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XRON OUTN ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* NOR latch, set by OUTP and reset by OUTN
* 1 um NMOS inputs flip it as soon as an output passes a threshold
XS1A S1 OUTP VDD VDD sg13_lv_pmos w=1u l=0.13u
XS1B QB QI S1 VDD sg13_lv_pmos w=1u l=0.13u
XS1C QB OUTP VSS VSS sg13_lv_nmos w=1u l=0.13u
XS1D QB QI VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XS2A S2 OUTN VDD VDD sg13_lv_pmos w=1u l=0.13u
XS2B QI QB S2 VDD sg13_lv_pmos w=1u l=0.13u
XS2C QI OUTN VSS VSS sg13_lv_nmos w=1u l=0.13u
XS2D QI QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* output driver for a mux input and 20 fF of wire
XQP Q QB VDD VDD sg13_lv_pmos w=2u l=0.13u
XQN Q QB VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends gc_sense_amp
