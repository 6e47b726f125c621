* whole receiver on the link; the including deck sets p_dbm and r_chip
.include ../circuit/okatune_search_cosim.spice
.include ../circuit/okatune.spice
.include link.spice

* carrier step at 0.1 us
.param t_step = 0.1u
.param v_source = {sqrt(8 * r_source * 1e-3 * 10 ** (p_dbm / 10))}
bsource vs 0 v = {v_source} * v(level) * sin({w0} * (time - {t_step})) * (time > {t_step})
rsource vs src {r_source}
xlink src rfp rfn link

* source level, 1 unless the deck levels it
vlevel level_base 0 1
blevel level 0 v = v(level_base) + v(level_trim)
rlevel_trim level_trim 0 1g

* straps with 0 V probes, the rectifier's and the start-up rectifier's inputs apart
vprobe_p rfp rectp 0
vprobe_n rfn rectn 0
vprobe_bp rfp bootp 0
vprobe_bn rfn bootn 0
vprobe_aux vrect vaux 0

* power into the rectifiers and into the start-up rectifier alone
bpower_rect power_rect 0 v = v(rectp) * i(vprobe_p) + v(rectn) * i(vprobe_n)
bpower_boot power_boot 0 v = v(bootp) * i(vprobe_bp) + v(bootn) * i(vprobe_bn)

* search clock, 8 MHz, 0 to 1.8 V
vclock clock_source 0 pulse(0 1.8 0 2n 2n 60.5n 125n)
rclock clock_source clk 200

* chip
rchip vout 0 {r_chip}
cchip vout 0 50p

xdut rfp rfn rectp rectn bootp bootn vrect vaux vout clk ready 0 okatune
