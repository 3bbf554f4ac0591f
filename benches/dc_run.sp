* Modulator at a DC input
.include fixture.sp

* Input, written as a share of full scale by the runner
.param input_fs=0
vinp inp_source 0 {vcm + 0.4*input_fs}
vinn inn_source 0 {vcm - 0.4*input_fs}
rinp inp_source inp 100
rinn inn_source inn 100

.save v(t0) v(t1) v(t2) v(t3)
.tran 0.1n 21.7u 0 5n uic

.control
set wr_singlescale
set wr_vecnames
run
rusage time
wrdata dc.txt v(t0) v(t1) v(t2) v(t3)
quit
.endc
