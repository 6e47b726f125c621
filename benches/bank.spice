bank capacitance and q at 990 mhz for every code
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuit/bank.spice

* the gates sit at 1.0 V because the search runs from vdda, not from the corner supply
.param vgate=1.0

vg0 gs0 0 0
vg1 gs1 0 0
vg2 gs2 0 0
vg3 gs3 0 0
vg4 gs4 0 0
rg0 gs0 g0 500
rg1 gs1 g1 500
rg2 gs2 g2 500
rg3 gs3 g3 500
rg4 gs4 g4 500

* differential drive, common mode at 0.5 V through 1 Mohm
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac 0.5 180
rsp sp dp 10
rsn sn dn 10
vprobe dp rfp 0
vprobe_n dn rfn 0
rcmp rfp cm 1meg
rcmn rfn cm 1meg
vcm cm 0 0.5
* rest of the tank: the rectifier's 0.6 pF and the start-up capacitance's residual of 2.7 pF (tt)
crest dp dn 3.3p

xbank rfp rfn g0 g1 g2 g3 g4 0 bank

* one unit alone, floating nodes biased from the bench
vug ug 0 {vgate}
vub ubias 0 0
rua ua ubias 1meg
rub ub ubias 1meg
vup up 0 dc 0 ac 0.5
vun un 0 dc 0 ac 0.5 180
vuprobe up uinp 0
rucm uinp ucm 1meg
rucn un ucm 1meg
vucm ucm 0 0.5
xunit uinp un ua ub ug 0 bank_unit

* one unit at the limiter's clamp amplitude, 0.6 V differential about vss as in the receiver;
* its floating nodes rest on the switch's own junctions, with 1 Gohm for a dc path
.param amp_large = 0.6
vlp lp 0 dc 0 sin(0 {amp_large / 2} 990meg)
vln ln 0 dc 0 sin(0 {-amp_large / 2} 990meg)
vlprobe lp linp 0
vlg lg 0 0
rla la 0 1g
rlb lb 0 1g
xlarge linp ln la lb lg 0 bank_unit

.control
set qmin = 1000

* unit on, then off with the gate and the floating nodes at vss
ac lin 1 990e6 990e6
let yu = i(vuprobe)/(v(uinp)-v(un))
let cu_on = imag(yu)/(2*pi*990e6)
let unit_q = imag(yu)/real(yu)
let cu_on_ff = cu_on*1e15
set cuon = "$&cu_on"
echo "unit_on_ff = $&cu_on_ff"
echo "unit_q = $&unit_q"
alter vug dc=0
alter vub dc=0
ac lin 1 990e6 990e6
let yu = i(vuprobe)/(v(uinp)-v(un))
let cu_off = imag(yu)/(2*pi*990e6)
let cu_off_ff = cu_off*1e15
let unit_off_ratio = cu_off/$cuon
echo "unit_off_ff = $&cu_off_ff"
echo "unit_off_ratio = $&unit_off_ratio"

* codes 0 to 31
foreach code 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let rest = $code
  let gv = 1.0*(rest - 2*floor(rest/2))
  alter vg0 dc=$&gv
  let rest = floor(rest/2)
  let gv = 1.0*(rest - 2*floor(rest/2))
  alter vg1 dc=$&gv
  let rest = floor(rest/2)
  let gv = 1.0*(rest - 2*floor(rest/2))
  alter vg2 dc=$&gv
  let rest = floor(rest/2)
  let gv = 1.0*(rest - 2*floor(rest/2))
  alter vg3 dc=$&gv
  let rest = floor(rest/2)
  let gv = 1.0*(rest - 2*floor(rest/2))
  alter vg4 dc=$&gv
  ac lin 1 990e6 990e6
  let y = i(vprobe)/(v(rfp)-v(rfn))
  let cpf = imag(y)/(2*pi*990e6)*1e12
  let q = imag(y)/real(y)
  let q2r = 1/(1/287 + real(y))/(2*pi*990e6*2.2e-9)
  let ctotal = cpf + 3.3
  echo "c_pf_code$code = $&cpf"
  echo "q_code$code = $&q"
  if $code = 0
    echo "c_code0_pf = $&ctotal"
    set c_low = "$&ctotal"
  end
  if $code = 31
    echo "c_code31_pf = $&ctotal"
    set c_high = "$&ctotal"
  end
  if $code > 11
    if $code < 17
      echo "q2r_code$code = $&q2r"
      if q2r < $qmin
        set qmin = "$&q2r"
      end
    end
  end
end
echo "q2r_min = $qmin"

* coverage: the largest coil error, up and down alike, that some code tunes; the nominal coil
* needs 11.75 pF, and a coil of L tunes with 11.75 pF times L nominal over L
let c_nominal = 1/((2*pi*990e6)^2*2.2e-9)*1e12
let cover_up = 100*(c_nominal/$c_low - 1)
let cover_down = 100*(1 - c_nominal/$c_high)
let coverage_pct = cover_up
if cover_down lt cover_up
  let coverage_pct = cover_down
end
echo "coverage_pct = $&coverage_pct"

* large signal: fundamental of the unit's current, on and then off, over ten carrier periods after 40
foreach state 1 0
  alter vlg dc=$state
  tran 5p 51n 0 5p
  let omega = 6.220353454107791e9
  let vdiff = v(linp) - v(ln)
  let ic = i(vlprobe)*cos(omega*time)
  let is = i(vlprobe)*sin(omega*time)
  let vc = vdiff*cos(omega*time)
  let vs = vdiff*sin(omega*time)
  meas tran icn integ ic from=40.404n to=50.505n
  meas tran isn integ is from=40.404n to=50.505n
  meas tran vcn integ vc from=40.404n to=50.505n
  meas tran vsn integ vs from=40.404n to=50.505n
  let vmag2 = vcn*vcn + vsn*vsn
  let g = (icn*vcn + isn*vsn)/vmag2
  let b = (icn*vsn - isn*vcn)/vmag2
  let c_large = b/omega
  let q_large = b/g
  if $state = 1
    let c_large_on = c_large
    set c_on_large = "$&c_large"
    echo "unit_q_large = $&q_large"
  else
    let c_large_off_ff = c_large*1e15
    let off_ratio_large = c_large/$c_on_large
    echo "unit_off_ff_large = $&c_large_off_ff"
    echo "unit_off_ratio_large = $&off_ratio_large"
    echo "unit_off_q_large = $&q_large"
  end
  destroy all
end
.endc
.end
