* conventional 3T gain cell, for the boost comparison only
.subckt gc3t_conventional WWL WBL RWL RBL VDD VSS
* devices as in gc3t_cell, so only the MS drain differs
XMW SN WWL WBL VSS sg13_hv_nmos w=0.3u l=0.6u
XMS VDD SN X VSS sg13_lv_nmos w=0.3u l=0.4u
XMR X RWL RBL VSS sg13_lv_nmos w=0.5u l=0.3u
XCS SN VSS cap_cmim w=2u l=2u
.ends gc3t_conventional
