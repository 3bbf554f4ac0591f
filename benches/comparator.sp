Comparator: preamplifier operating point and gain

* Supply the comparator, and the bias block on its own supply
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
ibias vddb ibias 10u
xbias ibias vbp vbn vcmlo vddb 0 bias

* Hold the summing nodes at vcm, then step them by 2 mV differential at 30 ns
vsump sump_s 0 pwl(0 {vcm} 30n {vcm} 30.1n {vcm + 1m})
rsump sump_s sump 1k
vsumn sumn_s 0 pwl(0 {vcm} 30n {vcm} 30.1n {vcm - 1m})
rsumn sumn_s sumn 1k

* Both threshold lines on the middle tap, so the threshold is zero
vline line_s 0 {vcm}
rline line_s line 1k

* Zero until 20 ns, then compare; latch stays low
vzerob zerob_s 0 pwl(0 0 20n 0 20.15n {vdd})
rzerob zerob_s zerob 100
vlatch latch 0 0

xcmp sump sumn line line zerob latch above below vbn vdd 0 comparator

.control
save all
* Read the preamplifier while it zeroes
op
let itail_ua = @n.xcmp.xm_ptail.nsg13_lv_nmos[ids] * 1e6
let out_cm = (v(xcmp.pa) + v(xcmp.pb)) / 2
let load_drop = v(vdd) - out_cm
let tail_margin = v(xcmp.ptail) - @n.xcmp.xm_ptail.nsg13_lv_nmos[vdss]
let pair_margin = out_cm - v(xcmp.ptail) - @n.xcmp.xm_prep.nsg13_lv_nmos[vdss]
let gm_id = @n.xcmp.xm_prep.nsg13_lv_nmos[gm] / @n.xcmp.xm_prep.nsg13_lv_nmos[ids]
echo "tail_ua = $&itail_ua"
echo "out_cm_v = $&out_cm"
echo "load_drop_v = $&load_drop"
echo "tail_margin_v = $&tail_margin"
echo "pair_margin_v = $&pair_margin"
echo "gm_id = $&gm_id"

* Step the summing nodes after the feedback opens and read the settled gain
tran 10p 60n 0 50p
let gate = v(xcmp.gp) - v(xcmp.gn)
let output = v(xcmp.pa) - v(xcmp.pb)
meas tran gate0 find gate at=29n
meas tran gate1 find gate at=59n
meas tran out0 find output at=29n
meas tran out1 find output at=59n
let gain = -(out1 - out0) / (gate1 - gate0)
let attenuation = (gate1 - gate0) / 2m
echo "preamp_gain = $&gain"
echo "input_attenuation = $&attenuation"
quit
.endc

.end
