* fs/2 section wiring, one-sample pulses of x2 through the section and the summer
.include ../cells/integrator2.spice
.include ../cells/nyquist_section.spice
.include ../cells/quantizer.spice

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

* Section under test and the quantizer, whose other inputs rest at vcm
xnyq x2p x2n w3p w3n vcmlo vbp vbn vcm p1 p1b p2 p2b p1d p1db p2d p2db rst rstb vdd 0 nyquist_section
xq vcm vcm vcm vcm vcm vcm w3p w3n vcm vcm vcm vbn clk latch p1 p1b p2 p2b t0 t1 t2 t3 vdd 0 quantizer
ct0 t0 0 20f
ct1 t1 0 20f
ct2 t2 0 20f
ct3 t3 0 20f

* Read the set that tracks, set A while p1 is high and set B while p2 is high
* The probes load nothing; they stand for the comparator inputs sp and sn.
bsp sp 0 v = v(p1) > v(p2) ? v(xq.sap) : v(xq.sbp)
bsn sn 0 v = v(p1) > v(p2) ? v(xq.san) : v(xq.sbn)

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
