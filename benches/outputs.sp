* Whole modulator with its output registers, from reset release
.include ../cells/integrator1.spice
.include ../cells/integrator2.spice
.include ../cells/nyquist_section.spice
.include ../cells/quantizer.spice
.include ../cells/dsmod_core.spice
.include ../cells/dsmod.spice

.param tclock=100n tedge=200p trelease=475n tramp=50n trun=2.2u

* Supplies and references, each through its pin resistance, ramped up together from zero
* The output registers take their own supply, so that their power reads apart from the core's.
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vddo vddo 0 pwl(0 0 {tramp} {vdd})
vrp vrefp_source 0 pwl(0 0 {tramp} {vrefp})
rrp vrefp_source vrefp 5
vrn vrefn_source 0 pwl(0 0 {tramp} {vrefn})
rrn vrefn_source vrefn 5
vcm vcm_source 0 pwl(0 0 {tramp} {vcm})
rcm vcm_source vcm 5
ibias vdd ibias pwl(0 0 {tramp} 10u)

* Clock, p1 while high, first rising edge at 50 ns
vclk clk_source 0 pulse(0 {vdd} 50n {tedge} {tedge} {tclock/2-tedge} {tclock})
rclk clk_source clk 50

* Reset released in the middle of p1, clear of the registers' recovery and removal windows
vrst rst_source 0 pwl(0 0 {trelease} 0 {trelease+tedge} {vdd})
rrst rst_source rst_n 50

* Slow sine, 0.6 FS peak at 250 kHz, so that the run sweeps from +0.6 FS through zero to about -0.5 FS
.param fin=250k amplitude=0.24
vinp inp_source 0 sin({vcm} {amplitude} {fin})
vinn inn_source 0 sin({vcm} {-amplitude} {fin})
rinp inp_source inp 100
rinn inn_source inn 100

* Device under test
xdut inp inn vrefp vrefn vcm ibias clk rst_n t0 t1 t2 t3 y_a0 y_a1 y_a2 y_b0 y_b1 y_b2 vdd vddo 0 dsmod

* Loads of the digital outputs
ct0 t0 0 20f
ct1 t1 0 20f
ct2 t2 0 20f
ct3 t3 0 20f
cya0 y_a0 0 20f
cya1 y_a1 0 20f
cya2 y_a2 0 20f
cyb0 y_b0 0 20f
cyb1 y_b1 0 20f
cyb2 y_b2 0 20f

.save v(clk) v(rst_n) v(t0) v(t1) v(t2) v(t3) v(y_a0) v(y_a1) v(y_a2) v(y_b0) v(y_b1) v(y_b2) i(vddo)
* Take at most 1 ns a step. With 2.5 ns at ff_cold, the step onto the first rising clk edge after release
* (550 ns) left ngspice with "timestep too small" there, with the output registers in and not without them.
.tran 0.1n {trelease + trun} 0 1n uic

.csparam supply={vdd} release={trelease} finish={trelease + trun}

.control
set wr_singlescale
set wr_vecnames
* Run in tenths of the record and report each one
let record = finish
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

* Power of the output registers from release to the end
meas tran logic_current avg i(vddo) from=$&release to=$&finish
let logic_power_uw = -1e6*supply*logic_current
print logic_power_uw
rusage time
wrdata outputs.txt v(clk) v(rst_n) v(t0) v(t1) v(t2) v(t3) v(y_a0) v(y_a1) v(y_a2) v(y_b0) v(y_b1) v(y_b2)
quit
.endc
.end
