* Quantizer decision latches
.subckt decision clk latch latcha latchb
+ abovea0 belowa0 aboveb0 belowb0 abovea1 belowa1 aboveb1 belowb1
+ abovea2 belowa2 aboveb2 belowb2 abovea3 belowa3 aboveb3 belowb3
+ t0 t1 t2 t3 vdd vss

* Bank A latches in the gap after p1, while clk is low, and bank B in the
* gap after p2, while clk is high. clk has settled for the whole of either
* gap, because the phases follow its edges through clockgen and latch falls
* before the next phase rises. Each bit is one set-reset latch that either
* bank can set or clear, so t holds the last decision until the other bank
* decides. The bank that is not latching keeps above and below low.

* Split latch by clk
xm_latchnn latchn latch vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm_latchnp latchn latch vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm_clknn clkn clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm_clknp clkn clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xm_latchan1 latcha latchn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ NOR into four tails, sixteen precharge gates and the wiring
xm_latchan2 latcha clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xm_latchap1 latcham clk vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 $ stacked PMOS three times the NMOS for a 0.2 ns rise at ss_cold
xm_latchap2 latcha latchn latcham vdd sg13_lv_pmos w=3u l=0.13u ng=1
xm_latchbn1 latchb latchn vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xm_latchbn2 latchb clkn vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xm_latchbp1 latchbm clkn vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
xm_latchbp2 latchb latchn latchbm vdd sg13_lv_pmos w=3u l=0.13u ng=1

* Bit 0
xm_set0a qb0 abovea0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ pull-downs five times stronger than the holding PMOS, so either bank overrides the stored bit
xm_set0b qb0 aboveb0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xm_clear0a q0 belowa0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xm_clear0b q0 belowb0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xm_hold0qn q0 qb0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm_hold0qp q0 qb0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xm_hold0qbn qb0 q0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm_hold0qbp qb0 q0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xm_out0n t0 qb0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ 1 um for a 0.2 ns edge into the code line at ss_cold, PMOS twice the NMOS
xm_out0p t0 qb0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* Bit 1
xm_set1a qb1 abovea1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xm_set1b qb1 aboveb1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xm_clear1a q1 belowa1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xm_clear1b q1 belowb1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xm_hold1qn q1 qb1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm_hold1qp q1 qb1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xm_hold1qbn qb1 q1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm_hold1qbp qb1 q1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xm_out1n t1 qb1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xm_out1p t1 qb1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* Bit 2
xm_set2a qb2 abovea2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xm_set2b qb2 aboveb2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xm_clear2a q2 belowa2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xm_clear2b q2 belowb2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xm_hold2qn q2 qb2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm_hold2qp q2 qb2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xm_hold2qbn qb2 q2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm_hold2qbp qb2 q2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xm_out2n t2 qb2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xm_out2p t2 qb2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* Bit 3
xm_set3a qb3 abovea3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xm_set3b qb3 aboveb3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xm_clear3a q3 belowa3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xm_clear3b q3 belowb3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xm_hold3qn q3 qb3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm_hold3qp q3 qb3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xm_hold3qbn qb3 q3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm_hold3qbp qb3 q3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xm_out3n t3 qb3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xm_out3p t3 qb3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

.ends decision
