* wwl_driver edge delays and static current

* supplies
VDD vdd 0 {vdd}
VWH vwh 0 {vwh}

* input: 4 ns pulse with 100 ps edges through a kit buffer
VA a 0 PWL(0 0 3n 0 3.1n {vdd} 7n {vdd} 7.1n 0)
XBUF in a vdd 0 sg13g2_buf_1

XDUT in out vdd vwh 0 wwl_driver

* one row of write devices
XL1 0 out 0 0 sg13_hv_nmos w=0.3u l=0.6u
XL2 0 out 0 0 sg13_hv_nmos w=0.3u l=0.6u
XL3 0 out 0 0 sg13_hv_nmos w=0.3u l=0.6u
XL4 0 out 0 0 sg13_hv_nmos w=0.3u l=0.6u
XL5 0 out 0 0 sg13_hv_nmos w=0.3u l=0.6u
XL6 0 out 0 0 sg13_hv_nmos w=0.3u l=0.6u
XL7 0 out 0 0 sg13_hv_nmos w=0.3u l=0.6u
XL8 0 out 0 0 sg13_hv_nmos w=0.3u l=0.6u
XL9 0 out 0 0 sg13_hv_nmos w=0.3u l=0.6u
XL10 0 out 0 0 sg13_hv_nmos w=0.3u l=0.6u
XL11 0 out 0 0 sg13_hv_nmos w=0.3u l=0.6u
XL12 0 out 0 0 sg13_hv_nmos w=0.3u l=0.6u
XL13 0 out 0 0 sg13_hv_nmos w=0.3u l=0.6u
XL14 0 out 0 0 sg13_hv_nmos w=0.3u l=0.6u
XL15 0 out 0 0 sg13_hv_nmos w=0.3u l=0.6u
XL16 0 out 0 0 sg13_hv_nmos w=0.3u l=0.6u
* wire of sixteen extracted columns (1.98 fF each) and the 2 fF driver stub
XWIRE out 0 cparasitic c=34f

.save v(in) v(out) v(vdd) v(vwh) i(VDD) i(VWH)

.control
tran 2p 11n 0 5p

* thresholds from the supplies actually applied
let vdd_level = v(vdd)[0]
let vwh_level = v(vwh)[0]
let in_mid = vdd_level / 2
let out_high = 0.9 * vwh_level
let out_low = 0.1 * vwh_level

* A failed measure leaves its vector at the preset, so a missing OUT edge prints about 999 ns.
let t_in_rise = 0
let t_in_fall = 0
let t_out_rise = 999e-9
let t_out_fall = 999e-9
meas tran t_in_rise when v(in)=$&in_mid rise=1
meas tran t_in_fall when v(in)=$&in_mid fall=1
meas tran t_out_rise when v(out)=$&out_high rise=1 td=$&t_in_rise
meas tran t_out_fall when v(out)=$&out_low fall=1 td=$&t_in_fall
let rise_ns = (t_out_rise - t_in_rise) * 1e9
let fall_ns = (t_out_fall - t_in_fall) * 1e9

* static current, low before the pulse, high at its end, low after it
* Presets of 1 mA make a failed average print as a failure.
let vdd_low_a = 1e-3
let vwh_low_a = 1e-3
let vdd_high = 1e-3
let vwh_high = 1e-3
let vdd_low_b = 1e-3
let vwh_low_b = 1e-3
meas tran vdd_low_a avg i(VDD) from=1n to=2.8n
meas tran vwh_low_a avg i(VWH) from=1n to=2.8n
meas tran vdd_high avg i(VDD) from=5.5n to=6.8n
meas tran vwh_high avg i(VWH) from=5.5n to=6.8n
meas tran vdd_low_b avg i(VDD) from=9.5n to=10.8n
meas tran vwh_low_b avg i(VWH) from=9.5n to=10.8n
let static_low_a = abs(vdd_low_a) + abs(vwh_low_a)
let static_high = abs(vdd_high) + abs(vwh_high)
let static_low_b = abs(vdd_low_b) + abs(vwh_low_b)
let static_a = static_low_a * (static_low_a ge static_high) + static_high * (static_low_a lt static_high)
let static_worst = static_a * (static_a ge static_low_b) + static_low_b * (static_a lt static_low_b)
let static_ua = static_worst * 1e6

* void the delays if IN never switched or OUT did not settle at the rails
let out_settled_high = 0
let out_settled_low = 999
meas tran out_settled_high find v(out) at=6.8n
meas tran out_settled_low find v(out) at=10.8n
if (t_in_rise le 0) | (t_in_fall le t_in_rise) | (out_settled_high lt out_high) | (out_settled_low gt out_low)
  let rise_ns = 999
  let fall_ns = 999
end

echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "static_ua = $&static_ua"
.endc

.end
