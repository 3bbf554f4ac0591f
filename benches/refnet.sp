* Reference network alone: pins, decoupling, ladder and the DAC units of the first integrator

* One DAC unit: input switches, reference switches and its 0.1 pF capacitor, top plate on vcmlo
.subckt refunit in sample sampleb hib lo vrefp vrefn top vdd vss
xc top bottom cap_cmim w=8.11u l=8.11u
xsin bottom sample in vss sg13_lv_nmos w=2u l=0.13u
xsip bottom sampleb in vdd sg13_lv_pmos w=4u l=0.13u
xsrp bottom hib vrefp vdd sg13_lv_pmos w=2u l=0.13u
xsrn bottom lo vrefn vss sg13_lv_nmos w=1u l=0.13u
.ends refunit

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
xdcp vrefp 0 cap_cmim w=36u l=36u
xdcn vrefn 0 cap_cmim w=36u l=36u

* Clock and reset as in the modulator fixture
vclk clk_source 0 pulse(0 {vdd} 50n {tedge} {tedge} {50n-tedge} 100n)
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 450n 0 450.2n {vdd})
rrst rst_source rst_n 50

* Codes 0 to 4 in a fixed order, one a sample, changed 3 ns after each clock edge
vt0 t0_source 0 pulse(0 {vdd} 53n 100p 100p 349.8n 400n)
vt1 t1_source 0 pulse(0 {vdd} 103n 100p 100p 199.8n 300n)
vt2 t2_source 0 pulse(0 {vdd} 153n 100p 100p 149.8n 350n)
vt3 t3_source 0 pulse(0 {vdd} 203n 100p 100p 49.8n 250n)
rt0 t0_source t0 50
rt1 t1_source t1 50
rt2 t2_source t2 50
rt3 t3_source t3 50

* Bias, phases, DAC drive and ladder
xbias ibias vbp vbn vcmlo vdd 0 bias
xclock clk rst_n p1 p1b p2 p2b p1d p1db p2d p2db latch rst rstb vdd 0 clockgen
xdac t0 t1 t2 t3 p1d p2d ahi0 ahi1 ahi2 ahi3 ahib0 ahib1 ahib2 ahib3 alo0 alo1 alo2 alo3 alob0 alob1 alob2 alob3
+ bhi0 bhi1 bhi2 bhi3 bhib0 bhib1 bhib2 bhib3 blo0 blo1 blo2 blo3 blob0 blob1 blob2 blob3 vdd 0 dac_driver
xladder vrefp vrefn rh2 rh1 rl1 rl2 0 ladder

* Input at -0.45 FS, the input of the slow-corner stops
vinp inp_source 0 {vcm - 0.18}
vinn inn_source 0 {vcm + 0.18}
rinp inp_source inp 100
rinn inn_source inn 100

* DAC units of paths A and B, p and n sides
xap0 inp p1d p1db ahib0 alo0 vrefp vrefn vcmlo vdd 0 refunit
xap1 inp p1d p1db ahib1 alo1 vrefp vrefn vcmlo vdd 0 refunit
xap2 inp p1d p1db ahib2 alo2 vrefp vrefn vcmlo vdd 0 refunit
xap3 inp p1d p1db ahib3 alo3 vrefp vrefn vcmlo vdd 0 refunit
xan0 inn p1d p1db alob0 ahi0 vrefp vrefn vcmlo vdd 0 refunit
xan1 inn p1d p1db alob1 ahi1 vrefp vrefn vcmlo vdd 0 refunit
xan2 inn p1d p1db alob2 ahi2 vrefp vrefn vcmlo vdd 0 refunit
xan3 inn p1d p1db alob3 ahi3 vrefp vrefn vcmlo vdd 0 refunit
xbp0 inp p2d p2db bhib0 blo0 vrefp vrefn vcmlo vdd 0 refunit
xbp1 inp p2d p2db bhib1 blo1 vrefp vrefn vcmlo vdd 0 refunit
xbp2 inp p2d p2db bhib2 blo2 vrefp vrefn vcmlo vdd 0 refunit
xbp3 inp p2d p2db bhib3 blo3 vrefp vrefn vcmlo vdd 0 refunit
xbn0 inn p2d p2db blob0 bhi0 vrefp vrefn vcmlo vdd 0 refunit
xbn1 inn p2d p2db blob1 bhi1 vrefp vrefn vcmlo vdd 0 refunit
xbn2 inn p2d p2db blob2 bhi2 vrefp vrefn vcmlo vdd 0 refunit
xbn3 inn p2d p2db blob3 bhi3 vrefp vrefn vcmlo vdd 0 refunit

* Pin voltages for the droop in the control block
.csparam refp={vrefp} refn={vrefn}

.save v(vrefp) v(vrefn) v(rh2) v(rh1) v(rl1) v(rl2) i(vrp) i(vrn)
.tran 0.1n 5.05u 0 5n uic

.control
set wr_singlescale
set wr_vecnames
run
rusage time

* Largest reference and tap droop after reset release
meas tran vrefp_low min v(vrefp) from=0.5u to=5u
meas tran vrefn_high max v(vrefn) from=0.5u to=5u
meas tran rh2_low min v(rh2) from=0.5u to=5u
meas tran rh2_high max v(rh2) from=0.5u to=5u
let vrefp_droop_mv = 1e3*(refp - vrefp_low)
let vrefn_droop_mv = 1e3*(vrefn_high - refn)
let tap_ripple_mv = 1e3*(rh2_high - rh2_low)
print vrefp_droop_mv vrefn_droop_mv tap_ripple_mv
wrdata refnet.txt v(vrefp) v(vrefn) v(rh2) v(rh1) v(rl1) v(rl2) i(vrp) i(vrn)
quit
.endc
.end
