* Double-sampled delta-sigma modulator
.subckt dsmod inp inn vrefp vrefn vcm ibias clk rst_n t0 t1 t2 t3 vdd vss

* Bias and phases
xbias ibias vbp vbn vcmlo vdd vss bias
xclock clk rst_n p1 p1b p2 p2b p1d p1db p2d p2db latch rst rstb vdd vss clockgen

* Loop filter
xint1 inp inn x1p x1n vrefp vrefn vcmlo vbp vbn vcm p1 p1b p2 p2b p1d p1db p2d p2db
+ ahi0 ahi1 ahi2 ahi3 ahib0 ahib1 ahib2 ahib3 alo0 alo1 alo2 alo3 alob0 alob1 alob2 alob3
+ bhi0 bhi1 bhi2 bhi3 bhib0 bhib1 bhib2 bhib3 blo0 blo1 blo2 blo3 blob0 blob1 blob2 blob3
+ rst rstb vdd vss integrator1
xint2 x1p x1n x1p x1n x2p x2n vcmlo vbp vbn vcm p1 p1b p2 p2b p1d p1db p2d p2db rst rstb vdd vss integrator2
xnyq x2p x2n w3p w3n vcmlo vbp vbn vcm p1 p1b p2 p2b p1d p1db p2d p2db rst rstb vdd vss nyquist_section

* Quantizer
xsum inp inn x1p x1n x2p x2n w3p w3n vcm sp sn p1 p1b p2 p2b vdd vss summer
xladder vrefp vrefn rh2 rh1 rl1 rl2 vss ladder
xcmp0 sp sn rl2 rh2 latch t0 tb0 vdd vss comparator
xcmp1 sp sn rl1 rh1 latch t1 tb1 vdd vss comparator
xcmp2 sp sn rh1 rl1 latch t2 tb2 vdd vss comparator
xcmp3 sp sn rh2 rl2 latch t3 tb3 vdd vss comparator

* DAC switch drive
xdac t0 t1 t2 t3 p1d p2d ahi0 ahi1 ahi2 ahi3 ahib0 ahib1 ahib2 ahib3 alo0 alo1 alo2 alo3 alob0 alob1 alob2 alob3
+ bhi0 bhi1 bhi2 bhi3 bhib0 bhib1 bhib2 bhib3 blo0 blo1 blo2 blo3 blob0 blob1 blob2 blob3 vdd vss dac_driver

* Reference decoupling
xdcp vrefp vss cap_cmim w=36u l=36u $ 2 pF takes the DAC switching charge locally, the pin recharges it early in the phase
xdcn vrefn vss cap_cmim w=36u l=36u $ the same for vrefn

* Estimated wiring between blocks
xwx1p x1p vss cparasitic c=30f
xwx1n x1n vss cparasitic c=30f
xwx2p x2p vss cparasitic c=25f
xwx2n x2n vss cparasitic c=25f
xww3p w3p vss cparasitic c=20f
xww3n w3n vss cparasitic c=20f
.ends dsmod
