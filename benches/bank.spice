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
* rest of the tank: the rectifier's 0.57 pF and the start-up varactor's 2.2 pF once biased (tt)
crest dp dn 2.8p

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
  let ctotal = cpf + 2.8
  echo "c_pf_code$code = $&cpf"
  echo "q_code$code = $&q"
  if $code = 0
    echo "c_code0_pf = $&ctotal"
  end
  if $code = 31
    echo "c_code31_pf = $&ctotal"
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
.endc
.end
