* boosted 3T gain cell
.subckt gc3t_cell WWL WBL RWL RBL VSS
* write access
* Thick oxide and L above the 0.45u minimum keep the hold leakage in the fA range, and the 2.5 V WWL passes a full '1'.
XMW SN WWL WBL VSS sg13_hv_nmos w=0.3u l=0.6u

* storage, drain on RWL
* 0.12 um2 of gate is the boost share: larger raises the read current ratio, smaller cuts the tunnelling droop at ff_hot.
XMS RWL SN X VSS sg13_lv_nmos w=0.3u l=0.4u

* read access
* 0.15 um2 keeps the threshold sigma near 10 mV, and W/L below 2 limits the RWL current of sixteen '1' cells.
XMR X RWL RBL VSS sg13_lv_nmos w=0.5u l=0.3u

* storage capacitor
* MIM above the cell, about 6 fF, so the thin gate holds about a third of SN and its tunnelling drains a '1' slowly.
XCS SN VSS cap_cmim w=2u l=2u
.ends gc3t_cell
