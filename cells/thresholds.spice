* Threshold lines of the comparator banks
.subckt thresholds rh2 rh1 rl1 rl2 p1 p2 outer1 outer2 inner1 inner2 vdd vss

* Each line moves between the two taps of a pair, so that a comparator sees
* the tap difference as a step on its threshold capacitors. span1 is high
* from p1 rising to p2 rising and span2 the other way round, so a line
* moves only early in a phase and is driven, never floating, through both
* gaps. outer2 and inner2 sit on the upper taps while span2 is high and on
* the lower ones while span1 is high, outer1 and inner1 the other way round.

* Set span1 on p1 and span2 on p2
xm_span1n1 span1 p2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ NOR pair at minimum logic size, one edge per phase
xm_span1n2 span1 span2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm_span1p1 span1m p2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm_span1p2 span1 span2 span1m vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm_span2n1 span2 p1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm_span2n2 span2 span1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm_span2p1 span2m p1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm_span2p2 span2 span1 span2m vdd sg13_lv_pmos w=1u l=0.13u ng=1

* Outer lines
xm_o2hn outer2 span2 rh2 vss sg13_lv_nmos w=0.5u l=0.45u ng=1 $ transmission gates as in the summer; 0.5 um settles four 10 fF capacitors and the wiring within a few ns at ss_cold
xm_o2hp outer2 span1 rh2 vdd sg13_lv_pmos w=0.5u l=0.3u ng=1
xm_o2ln outer2 span1 rl2 vss sg13_lv_nmos w=0.5u l=0.45u ng=1
xm_o2lp outer2 span2 rl2 vdd sg13_lv_pmos w=0.5u l=0.3u ng=1
xm_o1ln outer1 span2 rl2 vss sg13_lv_nmos w=0.5u l=0.45u ng=1
xm_o1lp outer1 span1 rl2 vdd sg13_lv_pmos w=0.5u l=0.3u ng=1
xm_o1hn outer1 span1 rh2 vss sg13_lv_nmos w=0.5u l=0.45u ng=1
xm_o1hp outer1 span2 rh2 vdd sg13_lv_pmos w=0.5u l=0.3u ng=1

* Inner lines
xm_i2hn inner2 span2 rh1 vss sg13_lv_nmos w=0.5u l=0.45u ng=1
xm_i2hp inner2 span1 rh1 vdd sg13_lv_pmos w=0.5u l=0.3u ng=1
xm_i2ln inner2 span1 rl1 vss sg13_lv_nmos w=0.5u l=0.45u ng=1
xm_i2lp inner2 span2 rl1 vdd sg13_lv_pmos w=0.5u l=0.3u ng=1
xm_i1ln inner1 span2 rl1 vss sg13_lv_nmos w=0.5u l=0.45u ng=1
xm_i1lp inner1 span1 rl1 vdd sg13_lv_pmos w=0.5u l=0.3u ng=1
xm_i1hn inner1 span1 rh1 vss sg13_lv_nmos w=0.5u l=0.45u ng=1
xm_i1hp inner1 span2 rh1 vdd sg13_lv_pmos w=0.5u l=0.3u ng=1

.ends thresholds
