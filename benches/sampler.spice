sampler decisions and idle current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuit/sampler.spice

* vdda is the bench's own, because the search runs from vdda, not from the corner supply:
* 1.0 V for the first twelve cases, then the supply cases from run's rise to the start-up
* clamp, with vdda 100 mV lower at the second sample than at the first
vdd_src vdda 0 pwl(0 0 20n 1.0 17200n 1.0
+ 17250n 1.2 17700n 1.2 17800n 1.1 18400n 1.1 18500n 1.45 18950n 1.45 19050n 1.35 19650n 1.35
+ 19750n 1.7 20200n 1.7 20300n 1.6 20900n 1.6 21000n 1.9 21450n 1.9 21550n 1.8 22150n 1.8
+ 22250n 1.2 22700n 1.2 22800n 1.1 23400n 1.1 23500n 1.45 23950n 1.45 24050n 1.35 24650n 1.35
+ 24750n 1.7 25200n 1.7 25300n 1.6 25900n 1.6 26000n 1.9 26450n 1.9 26550n 1.8 27150n 1.8)
* a tenth of vdda, where the latch clock starts to rise and before the strongarm's tail conducts
btenth tenth 0 v=0.1*v(vdda)

* vrect storage behind the rectifier source resistance
vrect_src vrect_drive 0 pwl(
+ 0n 0 100n 0 105n 0.3 850n 0.3 855n 0.305 1350n 0.305
+ 1355n 0.3 2100n 0.3 2105n 0.295 2600n 0.295 2605n 1 3350n 1
+ 3355n 1.005 3850n 1.005 3855n 1 4600n 1 4605n 0.995 5100n 0.995
+ 5105n 1.9 5850n 1.9 5855n 1.905 6350n 1.905 6355n 1.9 7100n 1.9
+ 7105n 1.895 7600n 1.895 7605n 1 8850n 1 8855n 1 10100n 1
+ 10105n 0.6 10850n 0.6 10855n 0.595 11350n 0.595 11355n 0.6 12100n 0.6
+ 12105n 0.605 12600n 0.605 12605n 1.9 13850n 1.9 13855n 1.9
+ 17250n 1.25 17700n 1.25 17705n 1.1 18400n 1.1 18500n 1.5 18950n 1.5 18955n 1.35 19650n 1.35
+ 19750n 1.75 20200n 1.75 20205n 1.6 20900n 1.6 21000n 1.95 21450n 1.95 21455n 1.8 22150n 1.8
+ 22250n 1.25 22700n 1.25 22705n 1.1 23400n 1.1 23500n 1.5 23950n 1.5 23955n 1.35 24650n 1.35
+ 24750n 1.75 25200n 1.75 25205n 1.6 25900n 1.6 26000n 1.95 26450n 1.95 26455n 1.8 27150n 1.8)
rrect vrect_drive vrect 3k
crect vrect 0 10p

* chip side of the load switch
vout_src vout_drive 0 pwl(
+ 0n 0 100n 0 105n 0.5 1350n 0.5 1355n 0.5 2600n 0.5
+ 2605n 0.5 3850n 0.5 3855n 0.5 5100n 0.5 5105n 0.5 6350n 0.5
+ 6355n 0.5 7600n 0.5 7605n 0.96 8850n 0.96 8855n 0.94 10100n 0.94
+ 10105n 0.5 11350n 0.5 11355n 0.5 12600n 0.5 12605n 1.86 13850n 1.86
+ 13855n 1.84)
rout vout_drive vout 1k
cout vout 0 50p

* search outputs, small standard cell drive, high at vdda
vsamp_a samp_a_drive 0 pwl(
+ 0n 0 600n 0 602n 1 725n 1 727n 0 1850n 0 1852n 1 1975n 1 1977n 0 3100n 0 3102n 1 3225n 1
+ 3227n 0 4350n 0 4352n 1 4475n 1 4477n 0 5600n 0 5602n 1 5725n 1 5727n 0 6850n 0 6852n 1
+ 6975n 1 6977n 0 8600n 0 8602n 1 8725n 1 8727n 0 9850n 0 9852n 1 9975n 1 9977n 0 11100n 0
+ 11102n 1 11225n 1 11227n 0 12350n 0 12352n 1 12475n 1 12477n 0 13600n 0 13602n 1 13725n 1
+ 13727n 0 14850n 0 14852n 1 14975n 1 14977n 0 17500n 0 17502n 1.2 17625n 1.2 17627n 0 18750n 0
+ 18752n 1.45 18875n 1.45 18877n 0 20000n 0 20002n 1.7 20125n 1.7 20127n 0 21250n 0 21252n 1.9
+ 21375n 1.9 21377n 0 23000n 0 23002n 1.1 23125n 1.1 23127n 0 24250n 0 24252n 1.35 24375n 1.35
+ 24377n 0 25500n 0 25502n 1.6 25625n 1.6 25627n 0 26750n 0 26752n 1.8 26875n 1.8 26877n 0)
vsamp_b samp_b_drive 0 pwl(
+ 0n 0 1100n 0 1102n 1 1225n 1 1227n 0 2350n 0 2352n 1 2475n 1 2477n 0 3600n 0 3602n 1 3725n 1
+ 3727n 0 4850n 0 4852n 1 4975n 1 4977n 0 6100n 0 6102n 1 6225n 1 6227n 0 7350n 0 7352n 1
+ 7475n 1 7477n 0 10600n 0 10602n 1 10725n 1 10727n 0 11850n 0 11852n 1 11975n 1 11977n 0
+ 18000n 0 18002n 1.1 18125n 1.1 18127n 0 19250n 0 19252n 1.35 19375n 1.35 19377n 0 20500n 0
+ 20502n 1.6 20625n 1.6 20627n 0 21750n 0 21752n 1.8 21875n 1.8 21877n 0 22500n 0 22502n 1.2
+ 22625n 1.2 22627n 0 23750n 0 23752n 1.45 23875n 1.45 23877n 0 25000n 0 25002n 1.7 25125n 1.7
+ 25127n 0 26250n 0 26252n 1.9 26375n 1.9 26377n 0)
vsamp_vb samp_vb_drive 0 pwl(
+ 0n 0 8600n 0 8602n 1 8725n 1 8727n 0 9850n 0 9852n 1 9975n 1 9977n 0 13600n 0 13602n 1
+ 13725n 1 13727n 0 14850n 0 14852n 1 14975n 1 14977n 0)
vstrobe strobe_drive 0 pwl(
+ 0n 0 1225n 0 1227n 1 1350n 1 1352n 0 2475n 0 2477n 1 2600n 1 2602n 0 3725n 0 3727n 1 3850n 1
+ 3852n 0 4975n 0 4977n 1 5100n 1 5102n 0 6225n 0 6227n 1 6350n 1 6352n 0 7475n 0 7477n 1
+ 7600n 1 7602n 0 8725n 0 8727n 1 8850n 1 8852n 0 9975n 0 9977n 1 10100n 1 10102n 0 11225n 0
+ 11227n 1 11350n 1 11352n 0 12475n 0 12477n 1 12600n 1 12602n 0 13725n 0 13727n 1 13850n 1
+ 13852n 0 14975n 0 14977n 1 15100n 1 15102n 0 18126n 0 18128n 1.1 18251n 1.1 18253n 0 19376n 0
+ 19378n 1.35 19501n 1.35 19503n 0 20626n 0 20628n 1.6 20751n 1.6 20753n 0 21876n 0 21878n 1.8
+ 22001n 1.8 22003n 0 23126n 0 23128n 1.1 23251n 1.1 23253n 0 24376n 0 24378n 1.35 24501n 1.35
+ 24503n 0 25626n 0 25628n 1.6 25751n 1.6 25753n 0 26876n 0 26878n 1.8 27001n 1.8 27003n 0)
rsamp_a samp_a_drive samp_a 3k
rsamp_b samp_b_drive samp_b 3k
rsamp_vb samp_vb_drive samp_vb 3k
rstrobe strobe_drive strobe 3k

xdut vrect vout samp_a samp_b samp_vb strobe cmp vdda 0 sampler
* search input
ccmp cmp 0 5f

.control
save v(cmp) v(strobe) v(vrect) v(vout) v(vdda) v(tenth) i(vdd_src) v(xdut.hold_a) v(xdut.hold_b) v(xdut.top_a) v(xdut.top_b) v(xdut.clock)
tran 50p 27.2u
compose expect values 1 0 1 0 1 0 1 0 1 0 1 0
let cases = length(expect)
let errors = 0
let t_worst = 0
let failed = 0
let settle_worst = 0
let k = 0
while k lt cases
  let t_strobe = 100n + (k + 0.9) * 1.25u
  let t_read = t_strobe + 124n
  let level = -1
  meas tran level find v(cmp) at=$&t_read
  if level lt 0
    let failed = failed + 1
  end
  let got = level gt 0.5
  if got ne expect[k]
    let errors = errors + 1
    echo "wrong decision in case $&k"
  end
  let decide = -1
  meas tran decide trig v(strobe) val=0.5 rise=1 td=$&t_strobe targ v(cmp) val=0.5 cross=1 td=$&t_strobe
  if decide gt 0
    if decide lt 120n
      if decide gt t_worst
        let t_worst = decide
      end
    end
  end
  let k = k + 1
end
let ivdd = 0
meas tran ivdd avg i(vdd_src) from=16u to=17u

* supply cases: the best 50 mV above vdda, the trial 150 mV below the best and sampled with
* vdda 100 mV lower; first the best in hold a, then the best in hold b
compose expect_supply values 0 0 0 0 1 1 1 1
let supply_cases = length(expect_supply)
let supply_errors = 0
let k = 0
while k lt supply_cases
  let t_strobe = 18126n + k * 1.25u
  let t_read = t_strobe + 124n
  let level = -1
  meas tran level find v(cmp) at=$&t_read
  let rail = -1
  meas tran rail find v(vdda) at=$&t_read
  if level lt 0
    let failed = failed + 1
  end
  if rail lt 0
    let failed = failed + 1
  end
  let got = level gt (0.5 * rail)
  if got ne expect_supply[k]
    let supply_errors = supply_errors + 1
    echo "wrong decision in supply case $&k"
  end
  let k = k + 1
end

* both top plates against vrect when the latch clock starts to rise, at every strobe of the bench
let strobes = cases + supply_cases
let k = 0
while k lt strobes
  let t_strobe = 100n + (k + 0.9) * 1.25u
  if k ge cases
    let t_strobe = 18126n + (k - cases) * 1.25u
  end
  let t_clock = -1
  meas tran t_clock when v(xdut.clock)=v(tenth) rise=1 td=$&t_strobe
  if t_clock lt t_strobe
    let failed = failed + 1
    echo "no latch clock after strobe $&k"
  else
    let top_a = -1
    let top_b = -1
    let rect = -1
    meas tran top_a find v(xdut.top_a) at=$&t_clock
    meas tran top_b find v(xdut.top_b) at=$&t_clock
    meas tran rect find v(vrect) at=$&t_clock
    if rect lt 0
      let failed = failed + 1
    end
    let err_a = abs(top_a - rect)
    let err_b = abs(top_b - rect)
    let err = err_a
    if err_b gt err_a
      let err = err_b
    end
    if err gt settle_worst
      let settle_worst = err
    end
    let delay_ns = 1e9 * (t_clock - t_strobe)
    let err_mv = 1e3 * err
    echo "strobe $&k: latch clock after $&delay_ns ns, top plates within $&err_mv mV"
  end
  let k = k + 1
end

let iq_na = -1e9 * ivdd
let t_decide_ns = 1e9 * t_worst
let settle_mv = 1e3 * settle_worst
echo "errors = $&errors"
echo "t_decide_ns = $&t_decide_ns"
echo "iq_na = $&iq_na"
echo "supply_errors = $&supply_errors"
echo "settle_mv = $&settle_mv"
if failed gt 0
  echo "missing measurements: $&failed"
end
.endc
.end
