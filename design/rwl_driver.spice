* read word-line driver, four-stage inverter chain
.subckt rwl_driver IN OUT VDD VSS
* Stage ratio about 3 from a 1.5 um input, which a kit gate drives directly.
XP1 N1 IN VDD VDD sg13_lv_pmos w=1u l=0.13u
XN1 N1 IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP2 N2 N1 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2
XN2 N2 N1 VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XP3 N3 N2 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4
XN3 N3 N2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2

* output stage
* The PMOS feeds up to sixteen '1' cells at once (about 0.8 mA peak at ff_hot) with little droop on RWL.
XP4 OUT N3 VDD VDD sg13_lv_pmos w=24u l=0.13u ng=12
XN4 OUT N3 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4
.ends rwl_driver
