* reference cell on RBLD
.subckt gc3t_dummy RWLD VDUM RBLD VSS
* storage gate at VDUM
* Two strings of two cell-size MS in parallel keep the cell's W/L and halve its threshold sigma,
* because this one cell sets the reference of all sixteen cells of its column.
XMS1A RWLD VDUM S1 VSS sg13_lv_nmos w=0.3u l=0.4u
XMS1B S1 VDUM XD VSS sg13_lv_nmos w=0.3u l=0.4u
XMS2A RWLD VDUM S2 VSS sg13_lv_nmos w=0.3u l=0.4u
XMS2B S2 VDUM XD VSS sg13_lv_nmos w=0.3u l=0.4u

* read access, the same arrangement of cell-size MR
XMR1A XD RWLD R1 VSS sg13_lv_nmos w=0.5u l=0.3u
XMR1B R1 RWLD RBLD VSS sg13_lv_nmos w=0.5u l=0.3u
XMR2A XD RWLD R2 VSS sg13_lv_nmos w=0.5u l=0.3u
XMR2B R2 RWLD RBLD VSS sg13_lv_nmos w=0.5u l=0.3u
.ends gc3t_dummy
