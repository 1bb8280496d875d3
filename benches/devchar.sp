device characterisation: storage-gate tunnelling and write-device leakage

* MS gate current, drain, source and body at 0 V as in hold
vgate gate 0 0
xms 0 gate 0 0 sg13_lv_nmos w=0.3u l=0.4u

* MW off current, gate at 0 V, VDD across the channel
vsn sn 0 {vdd}
vwbl wbl 0 0
xmw sn 0 wbl 0 sg13_hv_nmos w=0.3u l=0.6u

* the write device drawn as a thin-oxide NMOS, for comparison
vsnl snl 0 {vdd}
xmwl snl 0 wbl 0 sg13_lv_nmos w=0.3u l=0.6u

* currents of a few pA need tolerances well below ngspice's 1 pA abstol
.option abstol=1e-16 reltol=1e-5

.control
dc vgate 0.6 1.5 0.1
* MS gate area 0.12 um2
let ig = abs(i(vgate)) / 0.12 * 1e9
let ig_0v8 = ig[2]
let ig_1v0 = ig[4]
let ig_1v2 = ig[6]
let ig_1v4 = ig[8]
echo "ig_0v8_na_um2 = $&ig_0v8"
echo "ig_1v0_na_um2 = $&ig_1v0"
echo "ig_1v2_na_um2 = $&ig_1v2"
echo "ig_1v4_na_um2 = $&ig_1v4"
op
let ioff = abs(i(vsn)) * 1e15
let ioff_lv = abs(i(vsnl)) * 1e12
echo "mw_off_fa = $&ioff"
echo "mw_as_lv_off_pa = $&ioff_lv"
.endc
.end
