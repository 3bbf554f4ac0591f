* First integrator settling, full-scale steps into its real load
.include int1_fixture.sp

* Input: +0.2 V differential for the sample taken at 500 ns, zero otherwise
vinp inp_source 0 pwl(0 {vcm} 475n {vcm} 475.2n {vcm+0.1} 525n {vcm+0.1} 525.2n {vcm})
vinn inn_source 0 pwl(0 {vcm} 475n {vcm} 475.2n {vcm-0.1} 525n {vcm-0.1} 525.2n {vcm})
rinp inp_source inp 100
rinn inn_source inn 100

* Code at each integration phase: 2 3 0 4 0 4 0 then 2, so x1 steps -0.2, then +-0.8 between -0.2 and +0.6 V
vt0 t0_source 0 pwl(0 {vdd} 551n {vdd} 551.1n 0 601n 0 601.1n {vdd} 651n {vdd} 651.1n 0 701n 0 701.1n {vdd} 751n {vdd} 751.1n 0 801n 0 801.1n {vdd})
vt1 t1_source 0 pwl(0 {vdd} 551n {vdd} 551.1n 0 601n 0 601.1n {vdd} 651n {vdd} 651.1n 0 701n 0 701.1n {vdd} 751n {vdd} 751.1n 0 801n 0 801.1n {vdd})
vt2 t2_source 0 pwl(0 0 501n 0 501.1n {vdd} 551n {vdd} 551.1n 0 601n 0 601.1n {vdd} 651n {vdd} 651.1n 0 701n 0 701.1n {vdd} 751n {vdd} 751.1n 0)
vt3 t3_source 0 pwl(0 0 601n 0 601.1n {vdd} 651n {vdd} 651.1n 0 701n 0 701.1n {vdd} 751n {vdd} 751.1n 0)

rt0 t0_source t0 50
rt1 t1_source t1 50
rt2 t2_source t2 50
rt3 t3_source t3 50

.save v(p1) v(p2) v(x1p) v(x1n)
.tran 0.05n 810n 0 5n uic

.control
set wr_singlescale
set wr_vecnames
run
rusage time
wrdata settle.txt v(p1) v(p2) v(x1p) v(x1n)
quit
.endc
.end
