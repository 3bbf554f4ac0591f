* Quantizer reference ladder
.subckt ladder vrefp vrefn rh2 rh1 rl1 rl2 vss

* The string is 19 equal rppd units, 8 above rh2, one between each pair of
* taps and 8 below rl2. A unit drops 0.8 V / 19 = 42.1 mV, so rh1 - rl1 = 0.2 g
* and rh2 - rl2 = 0.6 g with g = 4/19 = 0.2105, the summer gain. Equal units
* keep the ratios exact over process and temperature, and the taps stay
* symmetric about 0.6 V.

* Upper eight units
xr1 vrefp nh1 vss rppd w=1u l=9u $ about 2.4 kOhm, 17.6 uA through the string at tt, 16.2 to 19.7 uA at ss_cold and ff_cold (quantizer testbench, schematic)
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

* Lower eight units
xr12 rl2 nl1 vss rppd w=1u l=9u
xr13 nl1 nl2 vss rppd w=1u l=9u
xr14 nl2 nl3 vss rppd w=1u l=9u
xr15 nl3 nl4 vss rppd w=1u l=9u
xr16 nl4 nl5 vss rppd w=1u l=9u
xr17 nl5 nl6 vss rppd w=1u l=9u
xr18 nl6 nl7 vss rppd w=1u l=9u
xr19 nl7 vrefn vss rppd w=1u l=9u

* Tap decoupling
* The reference gates draw a little charge from the taps at every latch edge.
xc_rh2 rh2 vss cap_cmim w=18.2u l=18.2u $ 0.5 pF against the 11 kOhm tap resistance settles it with a 5.5 ns time constant
xc_rh1 rh1 vss cap_cmim w=18.2u l=18.2u
xc_rl1 rl1 vss cap_cmim w=18.2u l=18.2u
xc_rl2 rl2 vss cap_cmim w=18.2u l=18.2u

.ends ladder
