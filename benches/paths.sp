* First integrator, path A against path B
.include int1_fixture.sp

* Input: +0.25 V differential for two samples (one a path), then -0.25 V for two, so that the
* offset of the OTA cancels out of each path's gain
.param swing=0.125
vinp inp_source 0 pulse({vcm-swing} {vcm+swing} 75n 200p 200p {100n-200p} 200n)
vinn inn_source 0 pulse({vcm+swing} {vcm-swing} 75n 200p 200p {100n-200p} 200n)
rinp inp_source inp 100
rinn inn_source inn 100

* Code 2 throughout, so the DAC adds nothing
vt0 t0_source 0 {vdd}
vt1 t1_source 0 {vdd}
vt2 t2_source 0 0
vt3 t3_source 0 0
rt0 t0_source t0 50
rt1 t1_source t1 50
rt2 t2_source t2 50
rt3 t3_source t3 50

.save v(x1p) v(x1n)
.tran 0.05n 910n 0 5n uic

.control
set wr_singlescale
set wr_vecnames
run
rusage time
wrdata paths.txt v(x1p) v(x1n)
quit
.endc
.end
