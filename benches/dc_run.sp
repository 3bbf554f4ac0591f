* Modulator at a DC input
.include fixture.sp

* Input, written as a share of full scale by the runner
.param input_fs=0
vinp inp_source 0 {vcm + 0.4*input_fs}
vinn inn_source 0 {vcm - 0.4*input_fs}
rinp inp_source inp 100
rinn inn_source inn 100

.save v(t0) v(t1) v(t2) v(t3) v(xdut.x1p) v(xdut.x1n)
.tran 0.1n 21.7u 0 2.5n uic

.control
set wr_singlescale
set wr_vecnames
* Simulate the start-up, supply ramp, bias start and reset release, at the configuration's tolerances
stop when time > 1u
run
let last = time[length(time)-1]
if last < 0.9999u
  echo progress: the simulation stopped at $&last s in the start-up and no data is written
  rusage time
  quit
end
echo progress: start-up simulated

* Loosen the time-step control for the rest of the record, which saves about 40% of its CPU
* Over the start-up the looser control leaves x1 a lasting offset of 0.3 to 0.4 mV at ss_cold, so it starts
* only at 1 us. From there, 2.2 us compared with the configuration's tolerances kept x1 within 0.04 mV and every
* code at tt and ss_cold.
option reltol=2e-4 trtol=60

* Run in tenths of the record and report each one
let record = 21.7u
let tenth = 0
while tenth < 10
  let tenth = tenth + 1
  let mark = tenth*record/10
  * Clear the last stop before each resume. The run has begun with the .save list in force, which delete all
  * would otherwise drop.
  delete all
  if tenth < 10
    stop when time > $&mark
  end
  resume
  * A stopped analysis would start again from zero on the next resume, so end here instead
  let last = time[length(time)-1]
  if last < mark*0.9999
    echo progress: the simulation stopped at $&last s before the end of this tenth and no data is written
    rusage time
    quit
  end
  echo progress: $&tenth of 10 tenths of the record simulated
end
echo progress: record done
rusage time
wrdata dc.txt v(t0) v(t1) v(t2) v(t3) v(xdut.x1p) v(xdut.x1n)
quit
.endc
