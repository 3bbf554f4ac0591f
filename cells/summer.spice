* Quantizer summer, two sets
.subckt summer xp xn x1p x1n x2p x2n w3p w3n vcm sp sn p1 p1b p2 p2b vdd vss

* Gain g = 50 fF / (200 fF + 10 fF load + about 28 fF parasitic) = 4/19 = 0.2105,
* the same ratio the ladder taps are cut to. The parasitic part is mostly the
* four comparator signal gates (3.3 fF each while they precharge) and wiring.

* Switch sizing
* At ss_cold (1.08 V, -40 C) both devices of a transmission gate are near
* threshold around 0.6 V. NMOS switches use l=0.45u and PMOS l=0.3u, because
* minimum-length devices have a higher threshold in this kit (reverse
* short-channel effect); the longer ones conduct about three times better there.

**** Set A: tracks while p1 is high, reset while p2 is high

* Sampling capacitors, p side
* 5.72 um square is 50 fF, the unit of the sum
xc_axp sumap baxp cap_cmim w=5.72u l=5.72u
* 5.72 um square is 50 fF, the unit of the sum
xc_ax1p sumap bax1p cap_cmim w=5.72u l=5.72u
* 5.72 um square is 50 fF, the unit of the sum
xc_ax2p sumap bax2p cap_cmim w=5.72u l=5.72u
* 5.72 um square is 50 fF, the unit of the sum
xc_aw3p sumap baw3p cap_cmim w=5.72u l=5.72u
* Load that brings the summing node to the designed gain
xc_aloadp sumap vss cap_cmim w=2.53u l=2.53u
* Wiring of the summing node
xw_asump sumap vss cparasitic c=3f

* Sampling capacitors, n side
* 5.72 um square is 50 fF, the unit of the sum
xc_axn suman baxn cap_cmim w=5.72u l=5.72u
* 5.72 um square is 50 fF, the unit of the sum
xc_ax1n suman bax1n cap_cmim w=5.72u l=5.72u
* 5.72 um square is 50 fF, the unit of the sum
xc_ax2n suman bax2n cap_cmim w=5.72u l=5.72u
* 5.72 um square is 50 fF, the unit of the sum
xc_aw3n suman baw3n cap_cmim w=5.72u l=5.72u
* Load that brings the summing node to the designed gain
xc_aloadn suman vss cap_cmim w=2.53u l=2.53u
* Wiring of the summing node
xw_asumn suman vss cparasitic c=3f

* Input x into set A
* NMOS half, sized for under 1 ns tracking into the 40 fF it sees at ss_cold
xm_axpn baxp p1 xp vss sg13_lv_nmos w=1u l=0.45u ng=1
* PMOS half, same conductance near 0.6 V as the NMOS half
xm_axpp baxp p1b xp vdd sg13_lv_pmos w=1u l=0.3u ng=1
* NMOS half, sized for under 1 ns tracking into the 40 fF it sees at ss_cold
xm_axnn baxn p1 xn vss sg13_lv_nmos w=1u l=0.45u ng=1
* PMOS half, same conductance near 0.6 V as the NMOS half
xm_axnp baxn p1b xn vdd sg13_lv_pmos w=1u l=0.3u ng=1
* Bottom-plate wiring of x
xw_axp baxp vss cparasitic c=2f
* Same for the n side
xw_axn baxn vss cparasitic c=2f
* Reset the x bottom plates to vcm
* NMOS half, 1 um settles the plate well within one 47 ns phase
xm_axrpn baxp p2 vcm vss sg13_lv_nmos w=1u l=0.45u ng=1
* PMOS half of the plate reset
xm_axrpp baxp p2b vcm vdd sg13_lv_pmos w=1u l=0.3u ng=1
* NMOS half, 1 um settles the plate well within one 47 ns phase
xm_axrnn baxn p2 vcm vss sg13_lv_nmos w=1u l=0.45u ng=1
* PMOS half of the plate reset
xm_axrnp baxn p2b vcm vdd sg13_lv_pmos w=1u l=0.3u ng=1

* Input x1 into set A
* NMOS half, sized for under 1 ns tracking into the 40 fF it sees at ss_cold
xm_ax1pn bax1p p1 x1p vss sg13_lv_nmos w=1u l=0.45u ng=1
* PMOS half, same conductance near 0.6 V as the NMOS half
xm_ax1pp bax1p p1b x1p vdd sg13_lv_pmos w=1u l=0.3u ng=1
* NMOS half, sized for under 1 ns tracking into the 40 fF it sees at ss_cold
xm_ax1nn bax1n p1 x1n vss sg13_lv_nmos w=1u l=0.45u ng=1
* PMOS half, same conductance near 0.6 V as the NMOS half
xm_ax1np bax1n p1b x1n vdd sg13_lv_pmos w=1u l=0.3u ng=1
* Bottom-plate wiring of x1
xw_ax1p bax1p vss cparasitic c=2f
* Same for the n side
xw_ax1n bax1n vss cparasitic c=2f
* Reset the x1 bottom plates to vcm
* NMOS half, 1 um settles the plate well within one 47 ns phase
xm_ax1rpn bax1p p2 vcm vss sg13_lv_nmos w=1u l=0.45u ng=1
* PMOS half of the plate reset
xm_ax1rpp bax1p p2b vcm vdd sg13_lv_pmos w=1u l=0.3u ng=1
* NMOS half, 1 um settles the plate well within one 47 ns phase
xm_ax1rnn bax1n p2 vcm vss sg13_lv_nmos w=1u l=0.45u ng=1
* PMOS half of the plate reset
xm_ax1rnp bax1n p2b vcm vdd sg13_lv_pmos w=1u l=0.3u ng=1

* Input x2 into set A
* NMOS half, sized for under 1 ns tracking into the 40 fF it sees at ss_cold
xm_ax2pn bax2p p1 x2p vss sg13_lv_nmos w=1u l=0.45u ng=1
* PMOS half, same conductance near 0.6 V as the NMOS half
xm_ax2pp bax2p p1b x2p vdd sg13_lv_pmos w=1u l=0.3u ng=1
* NMOS half, sized for under 1 ns tracking into the 40 fF it sees at ss_cold
xm_ax2nn bax2n p1 x2n vss sg13_lv_nmos w=1u l=0.45u ng=1
* PMOS half, same conductance near 0.6 V as the NMOS half
xm_ax2np bax2n p1b x2n vdd sg13_lv_pmos w=1u l=0.3u ng=1
* Bottom-plate wiring of x2
xw_ax2p bax2p vss cparasitic c=2f
* Same for the n side
xw_ax2n bax2n vss cparasitic c=2f
* Reset the x2 bottom plates to vcm
* NMOS half, 1 um settles the plate well within one 47 ns phase
xm_ax2rpn bax2p p2 vcm vss sg13_lv_nmos w=1u l=0.45u ng=1
* PMOS half of the plate reset
xm_ax2rpp bax2p p2b vcm vdd sg13_lv_pmos w=1u l=0.3u ng=1
* NMOS half, 1 um settles the plate well within one 47 ns phase
xm_ax2rnn bax2n p2 vcm vss sg13_lv_nmos w=1u l=0.45u ng=1
* PMOS half of the plate reset
xm_ax2rnp bax2n p2b vcm vdd sg13_lv_pmos w=1u l=0.3u ng=1

* Input w3 into set A, straight (this is -x3)
* NMOS half, sized for under 1 ns tracking into the 40 fF it sees at ss_cold
xm_aw3pn baw3p p1 w3p vss sg13_lv_nmos w=1u l=0.45u ng=1
* PMOS half, same conductance near 0.6 V as the NMOS half
xm_aw3pp baw3p p1b w3p vdd sg13_lv_pmos w=1u l=0.3u ng=1
* NMOS half, sized for under 1 ns tracking into the 40 fF it sees at ss_cold
xm_aw3nn baw3n p1 w3n vss sg13_lv_nmos w=1u l=0.45u ng=1
* PMOS half, same conductance near 0.6 V as the NMOS half
xm_aw3np baw3n p1b w3n vdd sg13_lv_pmos w=1u l=0.3u ng=1
* Bottom-plate wiring of w3
xw_aw3p baw3p vss cparasitic c=2f
* Same for the n side
xw_aw3n baw3n vss cparasitic c=2f
* Reset the w3 bottom plates to vcm
* NMOS half, 1 um settles the plate well within one 47 ns phase
xm_aw3rpn baw3p p2 vcm vss sg13_lv_nmos w=1u l=0.45u ng=1
* PMOS half of the plate reset
xm_aw3rpp baw3p p2b vcm vdd sg13_lv_pmos w=1u l=0.3u ng=1
* NMOS half, 1 um settles the plate well within one 47 ns phase
xm_aw3rnn baw3n p2 vcm vss sg13_lv_nmos w=1u l=0.45u ng=1
* PMOS half of the plate reset
xm_aw3rnp baw3n p2b vcm vdd sg13_lv_pmos w=1u l=0.3u ng=1

* Reset the set A summing nodes to vcm
* NMOS half, 1 um gives a 5 ns reset of the 240 fF node at ss_cold
xm_aresetpn sumap p2 vcm vss sg13_lv_nmos w=1u l=0.45u ng=1
* PMOS half of the summing-node reset
xm_aresetpp sumap p2b vcm vdd sg13_lv_pmos w=1u l=0.3u ng=1
* NMOS half, 1 um gives a 5 ns reset of the 240 fF node at ss_cold
xm_aresetnn suman p2 vcm vss sg13_lv_nmos w=1u l=0.45u ng=1
* PMOS half of the summing-node reset
xm_aresetnp suman p2b vcm vdd sg13_lv_pmos w=1u l=0.3u ng=1

* Connect set A to the comparators
* NMOS half of the sp mux, 0.5 um lets sp follow the summing node within 1 ns
xm_amuxpn sp selecta sumap vss sg13_lv_nmos w=0.5u l=0.45u ng=1
* PMOS half of the sp mux
xm_amuxpp sp selectab sumap vdd sg13_lv_pmos w=0.5u l=0.3u ng=1
* NMOS half of the sn mux, 0.5 um lets sn follow the summing node within 1 ns
xm_amuxnn sn selecta suman vss sg13_lv_nmos w=0.5u l=0.45u ng=1
* PMOS half of the sn mux
xm_amuxnp sn selectab suman vdd sg13_lv_pmos w=0.5u l=0.3u ng=1

**** Set B: tracks while p2 is high, reset while p1 is high

* Sampling capacitors, p side
* 5.72 um square is 50 fF, the unit of the sum
xc_bxp sumbp bbxp cap_cmim w=5.72u l=5.72u
* 5.72 um square is 50 fF, the unit of the sum
xc_bx1p sumbp bbx1p cap_cmim w=5.72u l=5.72u
* 5.72 um square is 50 fF, the unit of the sum
xc_bx2p sumbp bbx2p cap_cmim w=5.72u l=5.72u
* 5.72 um square is 50 fF, the unit of the sum
xc_bw3p sumbp bbw3p cap_cmim w=5.72u l=5.72u
* Load that brings the summing node to the designed gain
xc_bloadp sumbp vss cap_cmim w=2.53u l=2.53u
* Wiring of the summing node
xw_bsump sumbp vss cparasitic c=3f

* Sampling capacitors, n side
* 5.72 um square is 50 fF, the unit of the sum
xc_bxn sumbn bbxn cap_cmim w=5.72u l=5.72u
* 5.72 um square is 50 fF, the unit of the sum
xc_bx1n sumbn bbx1n cap_cmim w=5.72u l=5.72u
* 5.72 um square is 50 fF, the unit of the sum
xc_bx2n sumbn bbx2n cap_cmim w=5.72u l=5.72u
* 5.72 um square is 50 fF, the unit of the sum
xc_bw3n sumbn bbw3n cap_cmim w=5.72u l=5.72u
* Load that brings the summing node to the designed gain
xc_bloadn sumbn vss cap_cmim w=2.53u l=2.53u
* Wiring of the summing node
xw_bsumn sumbn vss cparasitic c=3f

* Input x into set B
* NMOS half, sized for under 1 ns tracking into the 40 fF it sees at ss_cold
xm_bxpn bbxp p2 xp vss sg13_lv_nmos w=1u l=0.45u ng=1
* PMOS half, same conductance near 0.6 V as the NMOS half
xm_bxpp bbxp p2b xp vdd sg13_lv_pmos w=1u l=0.3u ng=1
* NMOS half, sized for under 1 ns tracking into the 40 fF it sees at ss_cold
xm_bxnn bbxn p2 xn vss sg13_lv_nmos w=1u l=0.45u ng=1
* PMOS half, same conductance near 0.6 V as the NMOS half
xm_bxnp bbxn p2b xn vdd sg13_lv_pmos w=1u l=0.3u ng=1
* Bottom-plate wiring of x
xw_bxp bbxp vss cparasitic c=2f
* Same for the n side
xw_bxn bbxn vss cparasitic c=2f
* Reset the x bottom plates to vcm
* NMOS half, 1 um settles the plate well within one 47 ns phase
xm_bxrpn bbxp p1 vcm vss sg13_lv_nmos w=1u l=0.45u ng=1
* PMOS half of the plate reset
xm_bxrpp bbxp p1b vcm vdd sg13_lv_pmos w=1u l=0.3u ng=1
* NMOS half, 1 um settles the plate well within one 47 ns phase
xm_bxrnn bbxn p1 vcm vss sg13_lv_nmos w=1u l=0.45u ng=1
* PMOS half of the plate reset
xm_bxrnp bbxn p1b vcm vdd sg13_lv_pmos w=1u l=0.3u ng=1

* Input x1 into set B
* NMOS half, sized for under 1 ns tracking into the 40 fF it sees at ss_cold
xm_bx1pn bbx1p p2 x1p vss sg13_lv_nmos w=1u l=0.45u ng=1
* PMOS half, same conductance near 0.6 V as the NMOS half
xm_bx1pp bbx1p p2b x1p vdd sg13_lv_pmos w=1u l=0.3u ng=1
* NMOS half, sized for under 1 ns tracking into the 40 fF it sees at ss_cold
xm_bx1nn bbx1n p2 x1n vss sg13_lv_nmos w=1u l=0.45u ng=1
* PMOS half, same conductance near 0.6 V as the NMOS half
xm_bx1np bbx1n p2b x1n vdd sg13_lv_pmos w=1u l=0.3u ng=1
* Bottom-plate wiring of x1
xw_bx1p bbx1p vss cparasitic c=2f
* Same for the n side
xw_bx1n bbx1n vss cparasitic c=2f
* Reset the x1 bottom plates to vcm
* NMOS half, 1 um settles the plate well within one 47 ns phase
xm_bx1rpn bbx1p p1 vcm vss sg13_lv_nmos w=1u l=0.45u ng=1
* PMOS half of the plate reset
xm_bx1rpp bbx1p p1b vcm vdd sg13_lv_pmos w=1u l=0.3u ng=1
* NMOS half, 1 um settles the plate well within one 47 ns phase
xm_bx1rnn bbx1n p1 vcm vss sg13_lv_nmos w=1u l=0.45u ng=1
* PMOS half of the plate reset
xm_bx1rnp bbx1n p1b vcm vdd sg13_lv_pmos w=1u l=0.3u ng=1

* Input x2 into set B
* NMOS half, sized for under 1 ns tracking into the 40 fF it sees at ss_cold
xm_bx2pn bbx2p p2 x2p vss sg13_lv_nmos w=1u l=0.45u ng=1
* PMOS half, same conductance near 0.6 V as the NMOS half
xm_bx2pp bbx2p p2b x2p vdd sg13_lv_pmos w=1u l=0.3u ng=1
* NMOS half, sized for under 1 ns tracking into the 40 fF it sees at ss_cold
xm_bx2nn bbx2n p2 x2n vss sg13_lv_nmos w=1u l=0.45u ng=1
* PMOS half, same conductance near 0.6 V as the NMOS half
xm_bx2np bbx2n p2b x2n vdd sg13_lv_pmos w=1u l=0.3u ng=1
* Bottom-plate wiring of x2
xw_bx2p bbx2p vss cparasitic c=2f
* Same for the n side
xw_bx2n bbx2n vss cparasitic c=2f
* Reset the x2 bottom plates to vcm
* NMOS half, 1 um settles the plate well within one 47 ns phase
xm_bx2rpn bbx2p p1 vcm vss sg13_lv_nmos w=1u l=0.45u ng=1
* PMOS half of the plate reset
xm_bx2rpp bbx2p p1b vcm vdd sg13_lv_pmos w=1u l=0.3u ng=1
* NMOS half, 1 um settles the plate well within one 47 ns phase
xm_bx2rnn bbx2n p1 vcm vss sg13_lv_nmos w=1u l=0.45u ng=1
* PMOS half of the plate reset
xm_bx2rnp bbx2n p1b vcm vdd sg13_lv_pmos w=1u l=0.3u ng=1

* Input w3 into set B, crossed
* NMOS half, sized for under 1 ns tracking into the 40 fF it sees at ss_cold
xm_bw3pn bbw3p p2 w3n vss sg13_lv_nmos w=1u l=0.45u ng=1
* PMOS half, same conductance near 0.6 V as the NMOS half
xm_bw3pp bbw3p p2b w3n vdd sg13_lv_pmos w=1u l=0.3u ng=1
* NMOS half, sized for under 1 ns tracking into the 40 fF it sees at ss_cold
xm_bw3nn bbw3n p2 w3p vss sg13_lv_nmos w=1u l=0.45u ng=1
* PMOS half, same conductance near 0.6 V as the NMOS half
xm_bw3np bbw3n p2b w3p vdd sg13_lv_pmos w=1u l=0.3u ng=1
* Bottom-plate wiring of w3
xw_bw3p bbw3p vss cparasitic c=2f
* Same for the n side
xw_bw3n bbw3n vss cparasitic c=2f
* Reset the w3 bottom plates to vcm
* NMOS half, 1 um settles the plate well within one 47 ns phase
xm_bw3rpn bbw3p p1 vcm vss sg13_lv_nmos w=1u l=0.45u ng=1
* PMOS half of the plate reset
xm_bw3rpp bbw3p p1b vcm vdd sg13_lv_pmos w=1u l=0.3u ng=1
* NMOS half, 1 um settles the plate well within one 47 ns phase
xm_bw3rnn bbw3n p1 vcm vss sg13_lv_nmos w=1u l=0.45u ng=1
* PMOS half of the plate reset
xm_bw3rnp bbw3n p1b vcm vdd sg13_lv_pmos w=1u l=0.3u ng=1

* Reset the set B summing nodes to vcm
* NMOS half, 1 um gives a 5 ns reset of the 240 fF node at ss_cold
xm_bresetpn sumbp p1 vcm vss sg13_lv_nmos w=1u l=0.45u ng=1
* PMOS half of the summing-node reset
xm_bresetpp sumbp p1b vcm vdd sg13_lv_pmos w=1u l=0.3u ng=1
* NMOS half, 1 um gives a 5 ns reset of the 240 fF node at ss_cold
xm_bresetnn sumbn p1 vcm vss sg13_lv_nmos w=1u l=0.45u ng=1
* PMOS half of the summing-node reset
xm_bresetnp sumbn p1b vcm vdd sg13_lv_pmos w=1u l=0.3u ng=1

* Connect set B to the comparators
* NMOS half of the sp mux, 0.5 um lets sp follow the summing node within 1 ns
xm_bmuxpn sp selectb sumbp vss sg13_lv_nmos w=0.5u l=0.45u ng=1
* PMOS half of the sp mux
xm_bmuxpp sp selectbb sumbp vdd sg13_lv_pmos w=0.5u l=0.3u ng=1
* NMOS half of the sn mux, 0.5 um lets sn follow the summing node within 1 ns
xm_bmuxnn sn selectb sumbn vss sg13_lv_nmos w=0.5u l=0.45u ng=1
* PMOS half of the sn mux
xm_bmuxnp sn selectbb sumbn vdd sg13_lv_pmos w=0.5u l=0.3u ng=1

**** Mux select
* The mux of a set stays closed from the rise of its own phase to the rise of
* the other phase, so during the latch gap sp and sn stay on the 240 fF
* summing node, whose bottom plates are already open and which holds V. The
* comparators' latch edge then moves sp and sn by a few mV instead of the
* 0.3 V it causes on sp and sn alone. A NOR set-reset latch on p1 and p2
* makes the selects, and its gate delay opens one mux before the other closes.
* NOR for selecta, set by p1 and cleared by p2
* Series pull-up on p2, 0.6 um for a 0.1 ns edge into the two mux gates
xm_selap1 selectan p2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
* Series pull-up on selectb
xm_selap2 selecta selectb selectan vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
* Pull-down on p2, minimum logic size
xm_selan1 selecta p2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* Pull-down on selectb
xm_selan2 selecta selectb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* NOR for selectb, the mirror of the selecta gate
* Series pull-up on p1
xm_selbp1 selectbn p1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
* Series pull-up on selecta
xm_selbp2 selectb selecta selectbn vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
* Pull-down on p1
xm_selbn1 selectb p1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* Pull-down on selecta
xm_selbn2 selectb selecta vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* Complements for the PMOS halves of the mux
* Inverter NMOS, minimum logic size
xm_selainvn selectab selecta vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* Inverter PMOS
xm_selainvp selectab selecta vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
* Inverter NMOS for set B
xm_selbinvn selectbb selectb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* Inverter PMOS for set B
xm_selbinvp selectbb selectb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* Wiring of the comparator signal nodes
xw_sp sp vss cparasitic c=5f
* Same for sn
xw_sn sn vss cparasitic c=5f

.ends summer
