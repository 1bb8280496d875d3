* write word-line driver
.subckt wwl_driver IN OUT VDD VWH VSS

* input inverter, wide PMOS for the shifter gate load
XMIP inb IN VDD VDD sg13_lv_pmos w=2u l=0.13u
XMIN inb IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* cross-coupled pull-ups, kept narrow so 1.08 V pull-downs win at sf_cold
* XMPA is the wider one so gate rises fast on the falling edge and wins at power-up, which holds
* OUT low while VDD is still at 0 and both pull-downs are off.
XMPA gate gate_bar VWH VWH sg13_hv_pmos w=1u l=0.4u
XMPB gate_bar gate VWH VWH sg13_hv_pmos w=0.7u l=0.4u

* pull-downs, 10u to overpower the pull-ups with only VDD on their gates
XMNA gate IN VSS VSS sg13_hv_nmos w=10u l=0.45u
XMNB gate_bar inb VSS VSS sg13_hv_nmos w=10u l=0.45u

* output inverter for about 31 fF of row load
XMOP OUT gate VWH VWH sg13_hv_pmos w=4u l=0.4u
XMON OUT gate VSS VSS sg13_hv_nmos w=2u l=0.45u

.ends wwl_driver
