* Quantizer reference ladder
.subckt ladder vrefp vrefn rh2 rh1 rl1 rl2 vss

* The string is 19 equal rppd units and two short trim units, 8 units and a
* trim unit above rh2, one unit between each pair of taps and 8 units and a
* trim unit below rl2. The taps sit at 0.2 g and 0.6 g with g = 0.2024, which
* is 3.8% under the summer's 4/19 because the comparators trip about 4% beyond
* the tap step (quantizer testbench at ss_cold and tt, schematic). The trim
* unit's end resistance is small beside the 20 kOhm on either side of the
* taps, so it moves the ratio by about 0.1%.

* Upper units
xr0 vrefp nh0 vss rppd w=1u l=3.4u $ trim, 0.378 of a unit
xr1 nh0 nh1 vss rppd w=1u l=9u $ about 2.4 kOhm, 17 uA through the string at tt
xr2 nh1 nh2 vss rppd w=1u l=9u
xr3 nh2 nh3 vss rppd w=1u l=9u
xr4 nh3 nh4 vss rppd w=1u l=9u
xr5 nh4 nh5 vss rppd w=1u l=9u
xr6 nh5 nh6 vss rppd w=1u l=9u
xr7 nh6 nh7 vss rppd w=1u l=9u
xr8 nh7 rh2 vss rppd w=1u l=9u

* Tap units
xr9 rh2 rh1 vss rppd w=1u l=9u
xr10 rh1 rl1 vss rppd w=1u l=9u
xr11 rl1 rl2 vss rppd w=1u l=9u

* Lower units
xr12 rl2 nl1 vss rppd w=1u l=9u
xr13 nl1 nl2 vss rppd w=1u l=9u
xr14 nl2 nl3 vss rppd w=1u l=9u
xr15 nl3 nl4 vss rppd w=1u l=9u
xr16 nl4 nl5 vss rppd w=1u l=9u
xr17 nl5 nl6 vss rppd w=1u l=9u
xr18 nl6 nl7 vss rppd w=1u l=9u
xr19 nl7 nl8 vss rppd w=1u l=9u
xr20 nl8 vrefn vss rppd w=1u l=3.4u

* Tap decoupling
* The reference gates draw a little charge from the taps at every latch edge.
xc_rh2 rh2 vss cap_cmim w=18.2u l=18.2u $ 0.5 pF against the 11 kOhm tap resistance settles it with a 5.5 ns time constant
xc_rh1 rh1 vss cap_cmim w=18.2u l=18.2u
xc_rl1 rl1 vss cap_cmim w=18.2u l=18.2u
xc_rl2 rl2 vss cap_cmim w=18.2u l=18.2u

.ends ladder
