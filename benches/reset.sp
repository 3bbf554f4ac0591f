* Reset release of the whole modulator
.include fixture.sp

* Input at +0.3 of full scale
vinp inp_source 0 {vcm + 0.12}
vinn inn_source 0 {vcm - 0.12}
rinp inp_source inp 100
rinn inn_source inn 100

.save v(t0) v(t1) v(t2) v(t3) v(rst_n) v(xdut.vcmlo)
+ v(xdut.xint1.vgp) v(xdut.xint1.vgn) v(xdut.xint2.vgp) v(xdut.xint2.vgn) v(xdut.xnyq.xint.vgp) v(xdut.xnyq.xint.vgn)
* Run to 900 ns after release, which the reset row moves to each of its release times
.tran 0.1n {trelease + 900n} 0 5n uic

.control
set wr_singlescale
set wr_vecnames
run
rusage time
wrdata reset.txt v(t0) v(t1) v(t2) v(t3) v(rst_n) v(xdut.vcmlo) v(xdut.xint1.vgp) v(xdut.xint1.vgn)
+ v(xdut.xint2.vgp) v(xdut.xint2.vgn) v(xdut.xnyq.xint.vgp) v(xdut.xnyq.xint.vgn)
quit
.endc
.end
