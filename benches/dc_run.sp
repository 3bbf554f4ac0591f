* Modulator at a DC input
.include fixture.sp

* Input, written as a share of full scale by the runner
.param input_fs=0
vinp inp_source 0 {vcm + 0.4*input_fs}
vinn inn_source 0 {vcm - 0.4*input_fs}
rinp inp_source inp 100
rinn inn_source inn 100

.save v(t0) v(t1) v(t2) v(t3)
.tran 0.1n 21.7u 0 2.5n uic

.control
set wr_singlescale
set wr_vecnames
* Run in tenths of the record and report each one
let record = 21.7u
let tenth = 0
while tenth < 10
  let tenth = tenth + 1
  let mark = tenth*record/10
  * Clear the last stop only once the run has begun, because delete all also drops the .save list, and a run
  * started without it stores every node
  if tenth > 1
    delete all
  end
  if tenth < 10
    stop when time > $&mark
  end
  if tenth = 1
    run
  else
    resume
  end
  * A stopped analysis would start again from zero on the next resume, so end here instead
  let last = time[length(time)-1]
  if last < mark*0.9999
    echo progress: the simulation stopped at $&last s before the end of this tenth and no data is written
    quit
  end
  echo progress: $&tenth of 10 tenths of the record simulated
end
echo progress: record done
rusage time
wrdata dc.txt v(t0) v(t1) v(t2) v(t3)
quit
.endc
