* Quantizer reference ladder
.subckt ladder vrefp vrefn rh2 rh1 rl1 rl2 vss

* The string is 19 equal rppd units, 8 above rh2, one between each pair of
* taps and 8 below rl2. A unit drops 0.8 V / 19 = 42.1 mV, so rh1 - rl1 = 0.2 g
* and rh2 - rl2 = 0.6 g with g = 4/19 = 0.2105, the summer gain. Equal units
* keep the ratios exact over process and temperature, and the taps stay
* symmetric about 0.6 V.
* One unit is w=1u l=9u, about 2.4 kOhm, so the string draws 17.6 uA at tt
* and 16.2 to 19.7 uA at ss_cold and ff_cold (quantizer testbench, schematic).

* Upper eight units
* Unit segment, identical to every other unit
xr1 vrefp nh1 vss rppd w=1u l=9u
* Unit segment, identical to every other unit
xr2 nh1 nh2 vss rppd w=1u l=9u
* Unit segment, identical to every other unit
xr3 nh2 nh3 vss rppd w=1u l=9u
* Unit segment, identical to every other unit
xr4 nh3 nh4 vss rppd w=1u l=9u
* Unit segment, identical to every other unit
xr5 nh4 nh5 vss rppd w=1u l=9u
* Unit segment, identical to every other unit
xr6 nh5 nh6 vss rppd w=1u l=9u
* Unit segment, identical to every other unit
xr7 nh6 nh7 vss rppd w=1u l=9u
* Unit segment, identical to every other unit
xr8 nh7 rh2 vss rppd w=1u l=9u

* Tap units
* Unit segment, identical to every other unit
xr9 rh2 rh1 vss rppd w=1u l=9u
* Unit segment, identical to every other unit
xr10 rh1 rl1 vss rppd w=1u l=9u
* Unit segment, identical to every other unit
xr11 rl1 rl2 vss rppd w=1u l=9u

* Lower eight units
* Unit segment, identical to every other unit
xr12 rl2 nl1 vss rppd w=1u l=9u
* Unit segment, identical to every other unit
xr13 nl1 nl2 vss rppd w=1u l=9u
* Unit segment, identical to every other unit
xr14 nl2 nl3 vss rppd w=1u l=9u
* Unit segment, identical to every other unit
xr15 nl3 nl4 vss rppd w=1u l=9u
* Unit segment, identical to every other unit
xr16 nl4 nl5 vss rppd w=1u l=9u
* Unit segment, identical to every other unit
xr17 nl5 nl6 vss rppd w=1u l=9u
* Unit segment, identical to every other unit
xr18 nl6 nl7 vss rppd w=1u l=9u
* Unit segment, identical to every other unit
xr19 nl7 vrefn vss rppd w=1u l=9u

* Tap decoupling
* The reference gates draw a little charge from the taps at every latch edge.
* 0.5 pF against the 11 kOhm tap resistance settles it with a 5.5 ns time
* constant, well inside a sample.
* 18.2 um square is 0.5 pF
xc_rh2 rh2 vss cap_cmim w=18.2u l=18.2u
* 18.2 um square is 0.5 pF
xc_rh1 rh1 vss cap_cmim w=18.2u l=18.2u
* 18.2 um square is 0.5 pF
xc_rl1 rl1 vss cap_cmim w=18.2u l=18.2u
* 18.2 um square is 0.5 pF
xc_rl2 rl2 vss cap_cmim w=18.2u l=18.2u

.ends ladder
