* Modulator core loop
.subckt dsmod_core inp inn vrefp vrefn vcm ibias clk rst_n t0 t1 t2 t3 vdd vss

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
xquant inp inn x1p x1n x2p x2n w3p w3n vcm vrefp vrefn vbn clk latch p1 p1b p2 p2b t0 t1 t2 t3 vdd vss quantizer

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

* Estimated wiring of the phase lines, latch clock and reset
xwp1 p1 vss cparasitic c=100f $ 50 to 100 fF a phase line, the upper end where a line reaches every block
xwp1b p1b vss cparasitic c=100f
xwp2 p2 vss cparasitic c=100f
xwp2b p2b vss cparasitic c=100f
xwp1d p1d vss cparasitic c=100f
xwp1db p1db vss cparasitic c=100f
xwp2d p2d vss cparasitic c=100f
xwp2db p2db vss cparasitic c=100f
xwlatch latch vss cparasitic c=100f $ one line to the quantizer, kept at the phase lines' estimate
xwclk clk vss cparasitic c=50f $ the clock pin's branch to the quantizer
xwrst rst vss cparasitic c=50f $ reset switches of the three integrators, no edge of the loop depends on it
xwrstb rstb vss cparasitic c=50f

* Estimated wiring of the code and DAC control lines
xwt0 t0 vss cparasitic c=20f $ 10 to 20 fF a code or DAC control line, the upper end
xwt1 t1 vss cparasitic c=20f
xwt2 t2 vss cparasitic c=20f
xwt3 t3 vss cparasitic c=20f
xwahi0 ahi0 vss cparasitic c=20f
xwahi1 ahi1 vss cparasitic c=20f
xwahi2 ahi2 vss cparasitic c=20f
xwahi3 ahi3 vss cparasitic c=20f
xwahib0 ahib0 vss cparasitic c=20f
xwahib1 ahib1 vss cparasitic c=20f
xwahib2 ahib2 vss cparasitic c=20f
xwahib3 ahib3 vss cparasitic c=20f
xwalo0 alo0 vss cparasitic c=20f
xwalo1 alo1 vss cparasitic c=20f
xwalo2 alo2 vss cparasitic c=20f
xwalo3 alo3 vss cparasitic c=20f
xwalob0 alob0 vss cparasitic c=20f
xwalob1 alob1 vss cparasitic c=20f
xwalob2 alob2 vss cparasitic c=20f
xwalob3 alob3 vss cparasitic c=20f
xwbhi0 bhi0 vss cparasitic c=20f
xwbhi1 bhi1 vss cparasitic c=20f
xwbhi2 bhi2 vss cparasitic c=20f
xwbhi3 bhi3 vss cparasitic c=20f
xwbhib0 bhib0 vss cparasitic c=20f
xwbhib1 bhib1 vss cparasitic c=20f
xwbhib2 bhib2 vss cparasitic c=20f
xwbhib3 bhib3 vss cparasitic c=20f
xwblo0 blo0 vss cparasitic c=20f
xwblo1 blo1 vss cparasitic c=20f
xwblo2 blo2 vss cparasitic c=20f
xwblo3 blo3 vss cparasitic c=20f
xwblob0 blob0 vss cparasitic c=20f
xwblob1 blob1 vss cparasitic c=20f
xwblob2 blob2 vss cparasitic c=20f
xwblob3 blob3 vss cparasitic c=20f

* Estimated wiring of the bias lines
xwvcmlo vcmlo vss cparasitic c=20f
xwvbp vbp vss cparasitic c=20f
xwvbn vbn vss cparasitic c=20f
xwvcm vcm vss cparasitic c=20f
.ends dsmod_core
