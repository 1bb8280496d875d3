* reference cell on RBLD
.subckt gc3t_dummy RWLD VDUM RBLD VSS
* Same MS and MR as the array cell, so RBLD tracks a cell over process, with the storage gate held at VDUM.
XMS RWLD VDUM XD VSS sg13_lv_nmos w=0.3u l=0.4u
XMR XD RWLD RBLD VSS sg13_lv_nmos w=0.5u l=0.3u
.ends gc3t_dummy
