* wwl_driver power-up in both supply orders

* order a: VWH first, VDD 1.5 us later
VWH_A vwh_a_src 0 PWL(0 0 0.1u 0 1.1u {vwh})
VDD_A vdd_a_src 0 PWL(0 0 1.5u 0 2.5u {vdd})
RWH_A vwh_a_src vwh_a 10
RDD_A vdd_a_src vdd_a 10

* order b: VDD first, VWH 1.5 us later
VDD_B vdd_b_src 0 PWL(0 0 0.1u 0 1.1u {vdd})
VWH_B vwh_b_src 0 PWL(0 0 1.5u 0 2.5u {vwh})
RDD_B vdd_b_src vdd_b 10
RWH_B vwh_b_src vwh_b 10

* input buffers held low, powered from VDD only
XBUF_A in_a 0 vdd_a 0 sg13g2_buf_1
XBUF_B in_b 0 vdd_b 0 sg13g2_buf_1

XDUT_A in_a out_a vdd_a vwh_a 0 wwl_driver
XDUT_B in_b out_b vdd_b vwh_b 0 wwl_driver

* a row of write devices and wire on each output
XLA out_a 0 wwl_load
XLB out_b 0 wwl_load

.subckt wwl_load WWL VSS
XL1 VSS WWL VSS VSS sg13_hv_nmos w=0.3u l=0.6u
XL2 VSS WWL VSS VSS sg13_hv_nmos w=0.3u l=0.6u
XL3 VSS WWL VSS VSS sg13_hv_nmos w=0.3u l=0.6u
XL4 VSS WWL VSS VSS sg13_hv_nmos w=0.3u l=0.6u
XL5 VSS WWL VSS VSS sg13_hv_nmos w=0.3u l=0.6u
XL6 VSS WWL VSS VSS sg13_hv_nmos w=0.3u l=0.6u
XL7 VSS WWL VSS VSS sg13_hv_nmos w=0.3u l=0.6u
XL8 VSS WWL VSS VSS sg13_hv_nmos w=0.3u l=0.6u
XL9 VSS WWL VSS VSS sg13_hv_nmos w=0.3u l=0.6u
XL10 VSS WWL VSS VSS sg13_hv_nmos w=0.3u l=0.6u
XL11 VSS WWL VSS VSS sg13_hv_nmos w=0.3u l=0.6u
XL12 VSS WWL VSS VSS sg13_hv_nmos w=0.3u l=0.6u
XL13 VSS WWL VSS VSS sg13_hv_nmos w=0.3u l=0.6u
XL14 VSS WWL VSS VSS sg13_hv_nmos w=0.3u l=0.6u
XL15 VSS WWL VSS VSS sg13_hv_nmos w=0.3u l=0.6u
XL16 VSS WWL VSS VSS sg13_hv_nmos w=0.3u l=0.6u
XWIRE WWL VSS cparasitic c=15f
.ends wwl_load

.save v(out_a) v(out_b) v(vdd_a) v(vwh_a) v(vdd_b) v(vwh_b)

.control
* start from all-zero nodes, as at a real power-up
tran 1n 3.5u 0 2n uic

let wwl_peak_v = 999
let peak_a = 999
let peak_b = 999
meas tran peak_a max v(out_a)
meas tran peak_b max v(out_b)

* both supplies must have reached their rails, else the run proves nothing
meas tran vdd_end_a find v(vdd_a) at=3.5u
meas tran vwh_end_a find v(vwh_a) at=3.5u
meas tran vdd_end_b find v(vdd_b) at=3.5u
meas tran vwh_end_b find v(vwh_b) at=3.5u
let wwl_peak_v = peak_a * (peak_a ge peak_b) + peak_b * (peak_a lt peak_b)
if (vdd_end_a lt 1) | (vdd_end_b lt 1) | (vwh_end_a lt 2.3) | (vwh_end_b lt 2.3)
  let wwl_peak_v = 999
end

echo "wwl_peak_v = $&wwl_peak_v"
.endc

.end
