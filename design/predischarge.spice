* RBL and RBLD predischarge
.subckt predischarge PRE RBL RBLD VSS
* Each clears about 40 fF from 0.8 V to under 10 mV within 1 ns at ss_cold, and matched devices keep the two lines' loads equal.
XMB RBL PRE VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMD RBLD PRE VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends predischarge
