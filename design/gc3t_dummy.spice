* reference cell on RBLD
.subckt gc3t_dummy RWLD VDUM RBLD VSS
* storage gate at VDUM
* A cell-size MS and MR give RBLD the same read current and capacitance as a cell on RBL.
XMS RWLD VDUM XD VSS sg13_lv_nmos w=0.3u l=0.4u

* read access
XMR XD RWLD RBLD VSS sg13_lv_nmos w=0.5u l=0.3u
.ends gc3t_dummy
