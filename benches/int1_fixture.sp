* First-integrator fixture: supplies, clock, reset, phases, DAC drive, the integrator and its load
.include ../cells/integrator1.spice
.include ../cells/integrator2.spice

.param tedge=200p tramp=50n

* Supply, references and bias, ramped up together from zero
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vrp vrefp_source 0 pwl(0 0 {tramp} {vrefp})
rrp vrefp_source vrefp 5
vrn vrefn_source 0 pwl(0 0 {tramp} {vrefn})
rrn vrefn_source vrefn 5
vcm vcm_source 0 pwl(0 0 {tramp} {vcm})
rcm vcm_source vcm 5
ibias vdd ibias pwl(0 0 {tramp} 10u)
cdp vrefp 0 2p
cdn vrefn 0 2p

* Clock (p1 while high, rising at 50 ns + n 100 ns) and reset released in p1 at 475 ns
vclk clk_source 0 pulse(0 {vdd} 50n {tedge} {tedge} {50n-tedge} 100n)
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 475n 0 475.2n {vdd})
rrst rst_source rst_n 50

* Bias, phases and DAC drive
xbias ibias vbp vbn vcmlo vdd 0 bias
xclock clk rst_n p1 p1b p2 p2b p1d p1db p2d p2db latch rst rstb vdd 0 clockgen
xdac t0 t1 t2 t3 p1d p2d ahi0 ahi1 ahi2 ahi3 ahib0 ahib1 ahib2 ahib3 alo0 alo1 alo2 alo3 alob0 alob1 alob2 alob3
+ bhi0 bhi1 bhi2 bhi3 bhib0 bhib1 bhib2 bhib3 blo0 blo1 blo2 blo3 blob0 blob1 blob2 blob3 vdd 0 dac_driver

* First integrator
xint1 inp inn x1p x1n vrefp vrefn vcmlo vbp vbn vcm p1 p1b p2 p2b p1d p1db p2d p2db
+ ahi0 ahi1 ahi2 ahi3 ahib0 ahib1 ahib2 ahib3 alo0 alo1 alo2 alo3 alob0 alob1 alob2 alob3
+ bhi0 bhi1 bhi2 bhi3 bhib0 bhib1 bhib2 bhib3 blo0 blo1 blo2 blo3 blob0 blob1 blob2 blob3
+ rst rstb vdd 0 integrator1

* Load: second integrator, summer and wiring
xint2 x1p x1n x1p x1n x2p x2n vcmlo vbp vbn vcm p1 p1b p2 p2b p1d p1db p2d p2db rst rstb vdd 0 integrator2
xsum vcm vcm x1p x1n vcm vcm vcm vcm vcm sap san sbp sbn p1 p1b p2 p2b vdd 0 summer
cwp x1p 0 30f
cwn x1n 0 30f
* Each summing node carries four comparator input pairs (20 fF in series with about 20 fF at the gate) and wiring
csap sap 0 45f
csan san 0 45f
csbp sbp 0 45f
csbn sbn 0 45f
cx2p x2p 0 50f
cx2n x2n 0 50f
