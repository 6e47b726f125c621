* coil and primary of the inductive link, matched to 50 ohm for the tuned secondary

.param f0 = 990e6
.param w0 = {2 * 3.141592653589793 * f0}
.param l2_nom = 2.2e-9
.param q2 = 21
.param l1 = 20e-9
.param q1 = 147
.param k_link = 0.01
.param r_source = 50
.param p_opt = 0.874

* coil error as a fraction (+0.08 for a coil 8% high)
.param coil_error = 0
.param l2 = {l2_nom * (1 + coil_error)}

* series losses at the carrier
.param r2_series = {w0 * l2_nom / q2}
.param r1_series = {w0 * l1 / q1}

* primary impedance with the secondary loaded at the optimum ratio
.param r2_parallel = {(w0 * l2_nom) ** 2 / r2_series}
.param r_load_series = {(w0 * l2_nom) ** 2 / (p_opt * r2_parallel)}
.param r_reflected = {(w0 * k_link * sqrt(l1 * l2_nom)) ** 2 / (r2_series + r_load_series)}
.param r_primary = {r1_series + r_reflected}

* l-network: series capacitor leaves the inductive part, shunt capacitor at the source
.param q_match = {sqrt(r_source / r_primary - 1)}
.param c_series = {1 / (w0 * (w0 * l1 - q_match * r_primary))}
.param c_shunt = {q_match / (w0 * r_source)}

.subckt link src rfp rfn
cshunt src 0 {c_shunt}
cseries src p1 {c_series}
lprimary p1 p2 {l1}
rprimary p2 0 {r1_series}
lcoil rfp c1 {l2}
rcoil c1 rfn {r2_series}
kcoil lprimary lcoil {k_link}
* the coil floats on the die; a 1 Gohm bleed gives ngspice a dc path
rbleed rfn 0 1g
.ends link
