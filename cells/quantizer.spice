* Quantizer: summer, ladder, two comparator banks and the decision latches
.subckt quantizer xp xn x1p x1n x2p x2n w3p w3n vcm vrefp vrefn vbn clk latch p1 p1b p2 p2b t0 t1 t2 t3 vdd vss

* Bank A reads set A: it zeroes while p2 resets the set, compares during p1 and
* latches in the gap after p1. Bank B does the same half a period later.

* Summer and references
xsum xp xn x1p x1n x2p x2n w3p w3n vcm sap san sbp sbn p1 p1b p2 p2b vdd vss summer
xladder vrefp vrefn rh2 rh1 rl1 rl2 vss ladder
xlines rh2 rh1 rl1 rl2 p1 p2 outer1 outer2 inner1 inner2 vdd vss thresholds

* Bank A on set A
xcmpa0 sap san outer1 outer2 p2b latcha abovea0 belowa0 vbn vdd vss comparator
xcmpa1 sap san inner1 inner2 p2b latcha abovea1 belowa1 vbn vdd vss comparator
xcmpa2 sap san inner2 inner1 p2b latcha abovea2 belowa2 vbn vdd vss comparator
xcmpa3 sap san outer2 outer1 p2b latcha abovea3 belowa3 vbn vdd vss comparator

* Bank B on set B
xcmpb0 sbp sbn outer2 outer1 p1b latchb aboveb0 belowb0 vbn vdd vss comparator
xcmpb1 sbp sbn inner2 inner1 p1b latchb aboveb1 belowb1 vbn vdd vss comparator
xcmpb2 sbp sbn inner1 inner2 p1b latchb aboveb2 belowb2 vbn vdd vss comparator
xcmpb3 sbp sbn outer1 outer2 p1b latchb aboveb3 belowb3 vbn vdd vss comparator

* Decision latches
xdecide clk latch latcha latchb
+ abovea0 belowa0 aboveb0 belowb0 abovea1 belowa1 aboveb1 belowb1
+ abovea2 belowa2 aboveb2 belowb2 abovea3 belowa3 aboveb3 belowb3
+ t0 t1 t2 t3 vdd vss decision

* Estimated wiring inside the quantizer
xwsap sap vss cparasitic c=5f $ a summing node along the four input capacitor pairs of its bank
xwsan san vss cparasitic c=5f
xwsbp sbp vss cparasitic c=5f
xwsbn sbn vss cparasitic c=5f
xwouter1 outer1 vss cparasitic c=10f $ a threshold line along both banks
xwouter2 outer2 vss cparasitic c=10f
xwinner1 inner1 vss cparasitic c=10f
xwinner2 inner2 vss cparasitic c=10f
xwlatcha latcha vss cparasitic c=30f $ a bank's latch clock along its four comparators
xwlatchb latchb vss cparasitic c=30f
xwabovea0 abovea0 vss cparasitic c=5f $ a comparator's outputs to the decision latches
xwbelowa0 belowa0 vss cparasitic c=5f
xwabovea1 abovea1 vss cparasitic c=5f
xwbelowa1 belowa1 vss cparasitic c=5f
xwabovea2 abovea2 vss cparasitic c=5f
xwbelowa2 belowa2 vss cparasitic c=5f
xwabovea3 abovea3 vss cparasitic c=5f
xwbelowa3 belowa3 vss cparasitic c=5f
xwaboveb0 aboveb0 vss cparasitic c=5f
xwbelowb0 belowb0 vss cparasitic c=5f
xwaboveb1 aboveb1 vss cparasitic c=5f
xwbelowb1 belowb1 vss cparasitic c=5f
xwaboveb2 aboveb2 vss cparasitic c=5f
xwbelowb2 belowb2 vss cparasitic c=5f
xwaboveb3 aboveb3 vss cparasitic c=5f
xwbelowb3 belowb3 vss cparasitic c=5f
.ends quantizer
