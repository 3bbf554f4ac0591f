* Double-sampled delta-sigma modulator
.subckt dsmod inp inn vrefp vrefn vcm ibias clk rst_n t0 t1 t2 t3 y_a0 y_a1 y_a2 y_b0 y_b1 y_b2 vdd vddo vss

* Core loop
xcore inp inn vrefp vrefn vcm ibias clk rst_n t0 t1 t2 t3 vdd vss dsmod_core

* Output registers on their own supply
xout clk rst_n t0 t1 t2 t3 y_a0 y_a1 y_a2 y_b0 y_b1 y_b2 vddo vss output_logic

* Estimated wiring to the output registers
xwclk clk vss cparasitic c=50f $ the clock pin's branch to the output registers, one block on the line
xwrst_n rst_n vss cparasitic c=20f
xwt0 t0 vss cparasitic c=10f $ the code lines' branch from the dac_driver route, which the core already loads with 20 fF
xwt1 t1 vss cparasitic c=10f
xwt2 t2 vss cparasitic c=10f
xwt3 t3 vss cparasitic c=10f

* Estimated wiring of the output codes
xwy_a0 y_a0 vss cparasitic c=20f $ 10 to 20 fF a code line, the upper end
xwy_a1 y_a1 vss cparasitic c=20f
xwy_a2 y_a2 vss cparasitic c=20f
xwy_b0 y_b0 vss cparasitic c=20f
xwy_b1 y_b1 vss cparasitic c=20f
xwy_b2 y_b2 vss cparasitic c=20f
.ends dsmod
