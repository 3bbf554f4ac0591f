* fs/2 section wiring, one-sample pulses of x2 through the section and the summer
.include ../cells/integrator2.spice
.include ../cells/nyquist_section.spice

.param tedge=200p pulse=0.1 tramp=50n

* Supply and bias, ramped up together from zero
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vcm vcm_source 0 pwl(0 0 {tramp} {vcm})
rcm vcm_source vcm 5
ibias vdd ibias pwl(0 0 {tramp} 10u)

* Clock (p1 while high, rising at 50 ns + n 100 ns), reset released at 475 ns
vclk clk_source 0 pulse(0 {vdd} 50n {tedge} {tedge} {50n-tedge} 100n)
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 475n 0 475.2n {vdd})
rrst rst_source rst_n 50
xbias ibias vbp vbn vcmlo vdd 0 bias
xclock clk rst_n p1 p1b p2 p2b p1d p1db p2d p2db latch rst rstb vdd 0 clockgen

* x2: ramped with the supply, then +0.2 V differential for the path A sample at 600 ns and the path B sample at 950 ns
vx2p x2p_source 0 pwl(0 0 {tramp} {vcm} 575n {vcm} 575.2n {vcm+pulse} 625n {vcm+pulse} 625.2n {vcm}
+ 925n {vcm} 925.2n {vcm+pulse} 975n {vcm+pulse} 975.2n {vcm})
vx2n x2n_source 0 pwl(0 0 {tramp} {vcm} 575n {vcm} 575.2n {vcm-pulse} 625n {vcm-pulse} 625.2n {vcm}
+ 925n {vcm} 925.2n {vcm-pulse} 975n {vcm-pulse} 975.2n {vcm})
rx2p x2p_source x2p 100
rx2n x2n_source x2n 100

* Section under test and the summer, whose other inputs rest at vcm
xnyq x2p x2n w3p w3n vcmlo vbp vbn vcm p1 p1b p2 p2b p1d p1db p2d p2db rst rstb vdd 0 nyquist_section
xsum vcm vcm vcm vcm vcm vcm w3p w3n vcm sp sn p1 p1b p2 p2b zerob tapb senseb vdd 0 summer

* Comparator loads on the summer output
xladder vcm vcm rh2 rh1 rl1 rl2 0 ladder
xcmp0 sp sn rl2 rh2 latch zerob tapb senseb t0 tb0 vdd 0 comparator
xcmp1 sp sn rl1 rh1 latch zerob tapb senseb t1 tb1 vdd 0 comparator
xcmp2 sp sn rh1 rl1 latch zerob tapb senseb t2 tb2 vdd 0 comparator
xcmp3 sp sn rh2 rl2 latch zerob tapb senseb t3 tb3 vdd 0 comparator
ct0 t0 0 20f
ct1 t1 0 20f
ct2 t2 0 20f
ct3 t3 0 20f

.save v(sp) v(sn) v(w3p) v(w3n)
.tran 0.05n 1160n 0 5n uic

.control
set wr_singlescale
set wr_vecnames
run
rusage time
wrdata impulse.txt v(sp) v(sn) v(w3p) v(w3n)
quit
.endc
.end
