* Modulator fixture: supplies, references, clock, reset and the modulator
.include ../cells/integrator1.spice
.include ../cells/integrator2.spice
.include ../cells/nyquist_section.spice
.include ../cells/quantizer.spice
.include ../cells/dsmod_core.spice

.param tclock=100n tedge=200p trelease=450n tramp=50n

* Supply and references, each through its pin resistance, ramped up together from zero
vdd vdd 0 pwl(0 0 {tramp} {vdd})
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
vrst rst_source 0 pwl(0 0 {trelease} 0 {trelease+tedge} {vdd})
rrst rst_source rst_n 50

* Device under test
xdut inp inn vrefp vrefn vcm ibias clk rst_n t0 t1 t2 t3 vdd 0 dsmod_core

* Loads of the digital outputs
ct0 t0 0 20f
ct1 t1 0 20f
ct2 t2 0 20f
ct3 t3 0 20f
