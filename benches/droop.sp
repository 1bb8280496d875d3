droop: a written '1' held with WBL at '0'

* supplies, ramped from an all-zero start because the storage nodes have no DC path
vdd vdd 0 pwl(0 0 1n {vdd})
vwh vwh 0 pwl(0 0 1n {vwh})
vbench vbench 0 pwl(0 0 1n {vdd})

* write '1' through the real WWL driver, then WBL falls for the hold
vwsel wsel_src 0 pwl(0 0 5n 0 5.1n {vdd} 9n {vdd} 9.1n 0)
xwselbuf wsel wsel_src vbench 0 sg13g2_buf_1
xwwl wsel wwl vdd vwh 0 wwl_driver
xwwlwire wwl 0 cparasitic c=9f
vwbl wbl_src 0 pwl(0 {vdd} 12n {vdd} 12.1n 0)
xwblbuf wbl wbl_src vbench 0 sg13g2_buf_1

* cell in hold, RWL and RBL low
vrwl rwl 0 0
vrbl rbl 0 0
xcell wwl wbl rwl rbl 0 gc3t_cell

.save v(xcell.sn)
.control
tran 1n 40u 0 100n uic
meas tran sn_start find v(xcell.sn) at=20n
meas tran sn_5 find v(xcell.sn) at=5u
meas tran sn_10 find v(xcell.sn) at=10u
meas tran sn_20 find v(xcell.sn) at=20u
meas tran sn_40 find v(xcell.sn) at=40u
let droop_20 = (sn_start - sn_20) * 1000
let droop_40 = (sn_start - sn_40) * 1000
echo "sn_start_v = $&sn_start"
echo "sn_5us_v = $&sn_5"
echo "sn_10us_v = $&sn_10"
echo "sn_20us_v = $&sn_20"
echo "sn_40us_v = $&sn_40"
echo "droop_20us_mv = $&droop_20"
echo "droop_40us_mv = $&droop_40"
.endc
.end
