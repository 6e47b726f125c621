sampler decisions and idle current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuit/sampler.spice

* vdda is fixed at 1.0 V because the search runs from vdda, not from the corner supply
vdd_src vdda 0 pwl(0 0 20n 1.0)

* vrect storage behind the rectifier source resistance
vrect_src vrect_drive 0 pwl(
+ 0n 0 100n 0 105n 0.3 850n 0.3 855n 0.305 1350n 0.305
+ 1355n 0.3 2100n 0.3 2105n 0.295 2600n 0.295 2605n 1 3350n 1
+ 3355n 1.005 3850n 1.005 3855n 1 4600n 1 4605n 0.995 5100n 0.995
+ 5105n 1.9 5850n 1.9 5855n 1.905 6350n 1.905 6355n 1.9 7100n 1.9
+ 7105n 1.895 7600n 1.895 7605n 1 8850n 1 8855n 1 10100n 1
+ 10105n 0.6 10850n 0.6 10855n 0.595 11350n 0.595 11355n 0.6 12100n 0.6
+ 12105n 0.605 12600n 0.605 12605n 1.9 13850n 1.9 13855n 1.9)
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

* search outputs, small standard cell drive
vsamp_a samp_a_drive 0 pwl(
+ 0n 0 600n 0 602n 1 725n 1 727n 0 1850n 0
+ 1852n 1 1975n 1 1977n 0 3100n 0 3102n 1 3225n 1
+ 3227n 0 4350n 0 4352n 1 4475n 1 4477n 0 5600n 0
+ 5602n 1 5725n 1 5727n 0 6850n 0 6852n 1 6975n 1
+ 6977n 0 8600n 0 8602n 1 8725n 1 8727n 0 9850n 0
+ 9852n 1 9975n 1 9977n 0 11100n 0 11102n 1 11225n 1
+ 11227n 0 12350n 0 12352n 1 12475n 1 12477n 0 13600n 0
+ 13602n 1 13725n 1 13727n 0 14850n 0 14852n 1 14975n 1
+ 14977n 0)
vsamp_b samp_b_drive 0 pwl(
+ 0n 0 1100n 0 1102n 1 1225n 1 1227n 0 2350n 0
+ 2352n 1 2475n 1 2477n 0 3600n 0 3602n 1 3725n 1
+ 3727n 0 4850n 0 4852n 1 4975n 1 4977n 0 6100n 0
+ 6102n 1 6225n 1 6227n 0 7350n 0 7352n 1 7475n 1
+ 7477n 0 10600n 0 10602n 1 10725n 1 10727n 0 11850n 0
+ 11852n 1 11975n 1 11977n 0)
vsamp_vb samp_vb_drive 0 pwl(
+ 0n 0 8600n 0 8602n 1 8725n 1 8727n 0 9850n 0
+ 9852n 1 9975n 1 9977n 0 13600n 0 13602n 1 13725n 1
+ 13727n 0 14850n 0 14852n 1 14975n 1 14977n 0)
vstrobe strobe_drive 0 pwl(
+ 0n 0 1225n 0 1227n 1 1350n 1 1352n 0 2475n 0
+ 2477n 1 2600n 1 2602n 0 3725n 0 3727n 1 3850n 1
+ 3852n 0 4975n 0 4977n 1 5100n 1 5102n 0 6225n 0
+ 6227n 1 6350n 1 6352n 0 7475n 0 7477n 1 7600n 1
+ 7602n 0 8725n 0 8727n 1 8850n 1 8852n 0 9975n 0
+ 9977n 1 10100n 1 10102n 0 11225n 0 11227n 1 11350n 1
+ 11352n 0 12475n 0 12477n 1 12600n 1 12602n 0 13725n 0
+ 13727n 1 13850n 1 13852n 0 14975n 0 14977n 1 15100n 1
+ 15102n 0)
rsamp_a samp_a_drive samp_a 3k
rsamp_b samp_b_drive samp_b 3k
rsamp_vb samp_vb_drive samp_vb 3k
rstrobe strobe_drive strobe 3k

xdut vrect vout samp_a samp_b samp_vb strobe cmp vdda 0 sampler
* search input
ccmp cmp 0 5f

.control
save v(cmp) v(strobe) v(vrect) v(vout) i(vdd_src) v(xdut.hold_a) v(xdut.hold_b) v(xdut.top_b) v(xdut.clock)
tran 50p 17.1u
compose expect values 1 0 1 0 1 0 1 0 1 0 1 0
let cases = length(expect)
let errors = 0
let t_worst = 0
let failed = 0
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
let iq_na = -1e9 * ivdd
let t_decide_ns = 1e9 * t_worst
echo "errors = $&errors"
echo "t_decide_ns = $&t_decide_ns"
echo "iq_na = $&iq_na"
if failed gt 0
  echo "missing measurements: $&failed"
end
.endc
.end
