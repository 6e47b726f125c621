limiter loop gain while clamping
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuit/limiter.spice

.param rrect=5k cstore=10p

vdda vdda 0 {vdd}

* the dc feed sets the clamp point and the 1 F coupling forces the ac test voltage on vaux
iin 0 vaux 100u
cbreak vaux vac 1
vtest vac 0 dc 0 ac 1
xdut vaux vdda 0 limiter

.control
let pm_list = vector(2)
let fc_list = vector(2)
let index = 0
foreach current 100u 1m
  alter iin dc = $current
  ac dec 40 1k 10g
  * loop gain is the limiter admittance times the rectifier resistance and the storage
  let ydut = -i(vtest)
  let zplant = 5e3/(1 + j(2*pi*frequency*5e3*10e-12))
  let tloop = ydut*zplant
  let tmag = mag(tloop)
  meas ac fcross when tmag=1 fall=1
  let tph = 180/pi*cph(tloop)
  meas ac phcross find tph when tmag=1 fall=1
  let pm = 180 + phcross
  echo "pm_run = $&pm"
  let pm_list[index] = pm
  let fc_list[index] = fcross
  let index = index + 1
end
let pm_100ua = pm_list[0]
let pm_1ma = pm_list[1]
let fc_100ua = fc_list[0]/1e6
let fc_1ma = fc_list[1]/1e6
let phase_margin_deg = pm_list[0]
if pm_list[1] < pm_list[0]
  let phase_margin_deg = pm_list[1]
end
echo "phase_margin_deg = $&phase_margin_deg"
echo "pm_100ua_deg = $&pm_100ua"
echo "pm_1ma_deg = $&pm_1ma"
echo "crossover_100ua_mhz = $&fc_100ua"
echo "crossover_1ma_mhz = $&fc_1ma"
.endc
.end
