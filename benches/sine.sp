* Modulator with a -3 dBFS sine, 1024 output samples
.include fixture.sp

* Coherent input, bin 5 of 1024 samples at 20 MS/s, 0.566 V differential peak
.param fin={5*20e6/1024} amplitude=0.2828
vinp inp_source 0 sin({vcm} {amplitude} {fin})
vinn inn_source 0 sin({vcm} {-amplitude} {fin})
rinp inp_source inp 100
rinn inn_source inn 100

.save v(t0) v(t1) v(t2) v(t3) i(vdd) i(vrp) i(vrn) i(vcm) v(xdut.x1p) v(xdut.x1n)

* Take at most 4.85 ns a step
* With 5 ns the record stopped at 5.35 us, where the Newton solution turned NaN on the first step after a clock
* edge. The stop follows the step sequence, and 4.85 ns is the largest step tried that runs the whole record.
.tran 0.1n 52.9u 0 4.85n uic

* Pin voltages for the power sum in the control block
.csparam supply={vdd} refp={vrefp} refn={vrefn} common={vcm}

.control
set wr_singlescale
set wr_vecnames
* Simulate the start-up, supply ramp, bias start and reset release, at the configuration's tolerances
stop when time > 1u
run
let last = time[length(time)-1]
if last < 0.9999u
  echo progress: the simulation stopped at $&last s in the start-up and no data is written
  quit
end
echo progress: start-up simulated

* Loosen the time-step control for the rest of the record, which saves about 40% of its CPU
* Over the start-up the looser control leaves x1 a lasting offset of 0.3 to 0.4 mV at ss_cold, so it starts
* only at 1 us. From there, 2.2 us compared with the configuration's tolerances kept x1 within 0.04 mV and every
* code at tt and ss_cold.
option reltol=2e-4 trtol=60

* Run in tenths of the record and report each one
let record = 52.9u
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
    quit
  end
  echo progress: $&tenth of 10 tenths of the record simulated
end
echo progress: record done

* Power over the record, all pins that draw from the bench
meas tran supply_current avg i(vdd) from=1.65u to=52.85u
meas tran refp_current avg i(vrp) from=1.65u to=52.85u
meas tran refn_current avg i(vrn) from=1.65u to=52.85u
meas tran cm_current avg i(vcm) from=1.65u to=52.85u
let power_mw = -1e3*(supply*supply_current + refp*refp_current + refn*refn_current + common*cm_current)
print power_mw
rusage time
wrdata sine.txt v(t0) v(t1) v(t2) v(t3) v(xdut.x1p) v(xdut.x1n)
quit
.endc
.end
