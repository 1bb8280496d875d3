* gc_sense_amp sense cycles

* supplies, the amplifier on its own rail for current checks
VDD vdd 0 {vdd}
VSA vdd_sa 0 {vdd}

* SEN from a kit buffer, 5 ns high every 20 ns
VSENIN senin 0 pwl(0 0 6n 0 6.1n {vdd} 11n {vdd} 11.1n 0 20n 0) r=0
XSENBUF sen senin vdd 0 sg13g2_buf_1
* the other fifteen amplifiers, about 5 fF each on SEN
XWSEN sen 0 cparasitic c=75f

* bit line RBL and dummy line RBLD, 30 fF behind 10 kOhm
VINP srcp 0 pwl(
+ 0 0.06 21n 0.06 21.2n 0.14 41n 0.14 41.2n 0.06 61n 0.06
+ 61.2n 0.54 81n 0.54 81.2n 0.46 101n 0.46 101.2n 0.09 121n 0.09
+ 121.2n 0.01 141n 0.01 141.2n 0.72 161n 0.72 161.2n 0.64 181n 0.64
+ 181.2n 0.076 201n 0.076 201.2n 0.08 221n 0.08 221.2n 0.084 241n 0.084
+ 241.2n 0.088 261n 0.088 261.2n 0.092 281n 0.092 281.2n 0.096 301n 0.096
+ 301.2n 0.1 321n 0.1 321.2n 0.104 341n 0.104 341.2n 0.108 361n 0.108
+ 361.2n 0.112 381n 0.112 381.2n 0.116 401n 0.116 401.2n 0.12 421n 0.12
+ 421.2n 0.124 441n 0.124 441.2n 0.476 461n 0.476 461.2n 0.48 481n 0.48
+ 481.2n 0.484 501n 0.484 501.2n 0.488 521n 0.488 521.2n 0.492 541n 0.492
+ 541.2n 0.496 561n 0.496 561.2n 0.5 581n 0.5 581.2n 0.504 601n 0.504
+ 601.2n 0.508 621n 0.508 621.2n 0.512 641n 0.512 641.2n 0.516 661n 0.516
+ 661.2n 0.52 681n 0.52 681.2n 0.524 )
VINN srcn 0 pwl(
+ 0 0.1 61n 0.1 61.2n 0.5 101n 0.5 101.2n 0.05 141n 0.05
+ 141.2n 0.68 181n 0.68 181.2n 0.1 441n 0.1 441.2n 0.5 )
RINP srcp inp 10k
RINN srcn inn 10k
XCINP inp 0 cparasitic c=30f
XCINN inn 0 cparasitic c=30f

XSA sen inp inn q vdd_sa 0 gc_sense_amp

* mux input and wire on Q
XMUX muxout q 0 0 vdd 0 sg13g2_mux2_1
XWQ q 0 cparasitic c=20f

.option method=gear reltol=1e-4
.tran 25p 702n
.save v(sen) v(q) v(inp) v(inn) v(srcp) v(srcn) v(vdd) i(VSA)

.control
run

* cycle 0 sets Q low and is not judged
* cycles 1 to 6: +/-40 mV at INN = 0.1, 0.5 and 0.05 V
* cycles 7 and 8: +/-40 mV at INN = 0.68 V, reported on their own
* cycles 9 to 21 and 22 to 34: -24 to +24 mV in 4 mV steps at INN = 0.1 and 0.5 V
compose expect values 0 1 0 1 0 1 0 1 0
let nmain = 9
let nhigh = 7
let nstep = 13
let ncycle = nmain + 2*nstep

let vsup = 0
meas tran vsup find v(vdd) at=1n
let lost = 0
if vsup < 0.5
  let lost = 1000
end
let vhalf = 0.5*vsup
let vlow = 0.1*vsup
let vhigh = 0.9*vsup

let kbpos = abs(v(inp) - v(srcp))
let kbneg = abs(v(inn) - v(srcn))
let kbdiff = abs(v(inp) - v(srcp) - v(inn) + v(srcn))

* a failed measure keeps its preset, which is chosen to fail the figure
let wrong = 0
let resolve = 0
let wronghigh = 0
let resolvehigh = 0
let kickpos = 0
let kickneg = 0
let kickdiff = 0
let kickeval = 0
let zeros01 = 0
let zeros05 = 0
let k = 0
while k < ncycle
  let edge = k + 1
  let tsen = -1
  meas tran tsen when v(sen)=$&vhalf rise=$&edge
  if tsen < 0
    let lost = lost + 1
  end
  let tstrobe = tsen + 1.5e-9
  let tlate = tsen + 14e-9
  let tfrom = tsen + 1e-12
  let tkick = tsen - 1e-9

  if k = 0
    let qstrobe = 0
  else
  if k < nmain
    let qstrobe = vhalf
    meas tran qstrobe find v(q) at=$&tstrobe
    let tq = 1
    let miss = 0
    if expect[k] > 0.5
      if qstrobe < vhigh
        let miss = 1
      end
      meas tran tq when v(q)=$&vhigh rise=1 from=$&tfrom to=$&tlate
    else
      if qstrobe > vlow
        let miss = 1
      end
      meas tran tq when v(q)=$&vlow fall=1 from=$&tfrom to=$&tlate
    end
    let delay = tq - tsen
    if k < nhigh
      let wrong = wrong + miss
      let resolve = max(resolve, delay)
    else
      let wronghigh = wronghigh + miss
      let resolvehigh = max(resolvehigh, delay)
    end

    let kp = 1
    let kn = 1
    let kd = 1
    let kpe = 1
    let kne = 1
    meas tran kp max kbpos from=$&tkick to=$&tlate
    meas tran kn max kbneg from=$&tkick to=$&tlate
    meas tran kd max kbdiff from=$&tkick to=$&tlate
    meas tran kpe max kbpos from=$&tkick to=$&tstrobe
    meas tran kne max kbneg from=$&tkick to=$&tstrobe
    let kickpos = max(kickpos, kp)
    let kickneg = max(kickneg, kn)
    let kickdiff = max(kickdiff, kd)
    let kickeval = max(kickeval, max(kpe, kne))
  else
    let qlate = vhalf
    meas tran qlate find v(q) at=$&tlate
    if qlate = vhalf
      let lost = lost + 1
    end
    if qlate < vhalf
      if k < nmain + nstep
        let zeros01 = zeros01 + 1
      else
        let zeros05 = zeros05 + 1
      end
    end
  end
  end
  let k = k + 1
end

* supply current after the first decision with SEN still high, and idle
let ihold = 1
let iidle = 1
meas tran ihold avg i(VSA) from=9n to=11n
meas tran iidle avg i(VSA) from=18n to=20n

let wrong = wrong + lost
let resolve_ns = resolve*1e9
let resolve_cm07_ns = resolvehigh*1e9
let kickback_inp_mv = kickpos*1e3
let kickback_inn_mv = kickneg*1e3
let kickback_mv = max(kickpos, kickneg)*1e3
let kickback_diff_mv = kickdiff*1e3
let kickback_eval_mv = kickeval*1e3
let offset_cm01_mv = 4*zeros01 - 26
let offset_cm05_mv = 4*zeros05 - 26
let hold_current_na = abs(ihold)*1e9
let idle_current_na = abs(iidle)*1e9
echo "wrong_decisions = $&wrong"
echo "resolve_ns = $&resolve_ns"
echo "kickback_mv = $&kickback_mv"
echo "wrong_decisions_cm07 = $&wronghigh"
echo "resolve_cm07_ns = $&resolve_cm07_ns"
echo "kickback_inp_mv = $&kickback_inp_mv"
echo "kickback_inn_mv = $&kickback_inn_mv"
echo "kickback_diff_mv = $&kickback_diff_mv"
echo "kickback_eval_mv = $&kickback_eval_mv"
echo "offset_cm01_mv = $&offset_cm01_mv"
echo "offset_cm05_mv = $&offset_cm05_mv"
echo "hold_current_na = $&hold_current_na"
echo "idle_current_na = $&idle_current_na"
.endc
.end
