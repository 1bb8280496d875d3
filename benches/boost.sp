boost ratio: boosted and conventional 3T cells written and read alike

* supplies, ramped from an all-zero start because the storage nodes have no DC path
vdd vdd 0 pwl(0 0 1n {vdd})
vwh vwh 0 pwl(0 0 1n {vwh})
vbench vbench 0 pwl(0 0 1n {vdd})

* write '1' through the real WWL driver
vwsel wsel_src 0 pwl(0 0 5n 0 5.1n {vdd} 9n {vdd} 9.1n 0)
xwselbuf wsel wsel_src vbench 0 sg13g2_buf_1
xwwl wsel wwl vdd vwh 0 wwl_driver
xwwlwire wwl 0 cparasitic c=9f
vwbl wbl_src 0 pwl(0 0 1n {vdd})
xwblbuf wbl wbl_src vbench 0 sg13g2_buf_1

* RWL ramp to VDD through a kit buffer after a 20 ns hold
vrsel rwl_src 0 pwl(0 0 30n 0 30.1n {vdd})
xrwlbuf rwl rwl_src vbench 0 sg13g2_buf_8

* cells, RBL held at 100 mV
xboost wwl wbl rwl rbl_boost 0 gc3t_cell
xconv wwl wbl rwl rbl_conv vdd 0 gc3t_conventional
vrbl_boost rbl_boost 0 0.1
vrbl_conv rbl_conv 0 0.1

* The read current at a fixed time needs tight steps: at reltol=1e-3 the ratio read 8% high.
.option reltol=1e-4
.save v(rwl) v(xboost.sn) v(xconv.sn) i(vrbl_boost) i(vrbl_conv)
.control
tran 0.05n 50n 0 0.1n uic

* currents 15 ns into the read, when both have settled
meas tran i_boost find i(vrbl_boost) at=45n
meas tran i_conv find i(vrbl_conv) at=45n
meas tran rwl_level find v(rwl) at=45n
meas tran sn_written find v(xboost.sn) at=29n
meas tran sn_boosted find v(xboost.sn) at=45n
meas tran sn_conv find v(xconv.sn) at=45n
let ratio = abs(i_boost) / abs(i_conv)
let i_boost_ua = abs(i_boost) * 1e6
let i_conv_ua = abs(i_conv) * 1e6
let boost_mv = (sn_boosted - sn_written) * 1000
let conv_shift_mv = (sn_conv - sn_written) * 1000
echo "current_ratio = $&ratio"
echo "boosted_ua = $&i_boost_ua"
echo "conventional_ua = $&i_conv_ua"
echo "written_v = $&sn_written"
echo "boost_mv = $&boost_mv"
echo "conventional_shift_mv = $&conv_shift_mv"
echo "rwl_v = $&rwl_level"
.endc
.end
