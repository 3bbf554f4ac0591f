* Modulator at a DC input
.include fixture.sp

* Input, written as a share of full scale by the runner
.param input_fs=0
vinp inp_source 0 {vcm + 0.4*input_fs}
vinn inn_source 0 {vcm - 0.4*input_fs}
rinp inp_source inp 100
rinn inn_source inn 100

* Newton current tolerance of 100 pA (default 1 pA). At ss_cold and ss_hot the 21.7 us record stopped
* with "time step too small" at a clock edge under the default; with 100 pA all four slow-corner runs
* finish (see the design notes). 100 pA for one step of at most 5 ns moves 0.5 aC, about 1e-5 of the
* 40 fC that one 0.1 pF unit carries from a 0.4 V step each sample.
.option abstol=1e-10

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
