* Quantizer summer, two sets
.subckt summer xp xn x1p x1n x2p x2n w3p w3n vcm sap san sbp sbn p1 p1b p2 p2b vdd vss

* The held gain is 50 fF over 200 fF of units plus the four comparator
* inputs of the set and the wiring, about 30 fF. The charge that the input
* switches release as the phase ends lands on the held sum after the
* comparators' preamplifiers have filtered it, so the ladder is cut to the
* thresholds that the comparators see, not to the held gain.

* At ss_cold (1.08 V, -40 C) both devices of a transmission gate are near
* threshold around 0.6 V. NMOS switches use l=0.45u and PMOS l=0.3u, because
* minimum-length devices have a higher threshold in this kit (reverse
* short-channel effect), so the longer ones conduct several times better there.

**** Set A: tracks while p1 is high, reset while p2 is high

* Sampling capacitors, p side
xc_axp sap baxp cap_cmim w=5.72u l=5.72u $ 5.72 um square is 50 fF, the unit of the sum
xc_ax1p sap bax1p cap_cmim w=5.72u l=5.72u
xc_ax2p sap bax2p cap_cmim w=5.72u l=5.72u
xc_aw3p sap baw3p cap_cmim w=5.72u l=5.72u
xw_asump sap vss cparasitic c=3f $ wiring of the summing node

* Sampling capacitors, n side
xc_axn san baxn cap_cmim w=5.72u l=5.72u
xc_ax1n san bax1n cap_cmim w=5.72u l=5.72u
xc_ax2n san bax2n cap_cmim w=5.72u l=5.72u
xc_aw3n san baw3n cap_cmim w=5.72u l=5.72u
xw_asumn san vss cparasitic c=3f

* Input x into set A
xm_axpn baxp p1 xp vss sg13_lv_nmos w=0.3u l=0.45u ng=1 $ 0.3 um keeps the released charge small and still tracks the 40 fF with about 3 ns at ss_cold
xm_axpp baxp p1b xp vdd sg13_lv_pmos w=0.3u l=0.3u ng=1 $ PMOS half of the same conductance near 0.6 V
xm_axnn baxn p1 xn vss sg13_lv_nmos w=0.3u l=0.45u ng=1
xm_axnp baxn p1b xn vdd sg13_lv_pmos w=0.3u l=0.3u ng=1
xw_axp baxp vss cparasitic c=2f $ bottom-plate wiring
xw_axn baxn vss cparasitic c=2f
* Reset the x bottom plates to vcm
xm_axrpn baxp p2 vcm vss sg13_lv_nmos w=0.5u l=0.45u ng=1 $ 0.5 um settles the plate in a few ns at ss_cold
xm_axrpp baxp p2b vcm vdd sg13_lv_pmos w=0.5u l=0.3u ng=1
xm_axrnn baxn p2 vcm vss sg13_lv_nmos w=0.5u l=0.45u ng=1
xm_axrnp baxn p2b vcm vdd sg13_lv_pmos w=0.5u l=0.3u ng=1

* Input x1 into set A
xm_ax1pn bax1p p1 x1p vss sg13_lv_nmos w=0.3u l=0.45u ng=1
xm_ax1pp bax1p p1b x1p vdd sg13_lv_pmos w=0.3u l=0.3u ng=1
xm_ax1nn bax1n p1 x1n vss sg13_lv_nmos w=0.3u l=0.45u ng=1
xm_ax1np bax1n p1b x1n vdd sg13_lv_pmos w=0.3u l=0.3u ng=1
xw_ax1p bax1p vss cparasitic c=2f
xw_ax1n bax1n vss cparasitic c=2f
* Reset the x1 bottom plates to vcm
xm_ax1rpn bax1p p2 vcm vss sg13_lv_nmos w=0.5u l=0.45u ng=1
xm_ax1rpp bax1p p2b vcm vdd sg13_lv_pmos w=0.5u l=0.3u ng=1
xm_ax1rnn bax1n p2 vcm vss sg13_lv_nmos w=0.5u l=0.45u ng=1
xm_ax1rnp bax1n p2b vcm vdd sg13_lv_pmos w=0.5u l=0.3u ng=1

* Input x2 into set A
xm_ax2pn bax2p p1 x2p vss sg13_lv_nmos w=0.3u l=0.45u ng=1
xm_ax2pp bax2p p1b x2p vdd sg13_lv_pmos w=0.3u l=0.3u ng=1
xm_ax2nn bax2n p1 x2n vss sg13_lv_nmos w=0.3u l=0.45u ng=1
xm_ax2np bax2n p1b x2n vdd sg13_lv_pmos w=0.3u l=0.3u ng=1
xw_ax2p bax2p vss cparasitic c=2f
xw_ax2n bax2n vss cparasitic c=2f
* Reset the x2 bottom plates to vcm
xm_ax2rpn bax2p p2 vcm vss sg13_lv_nmos w=0.5u l=0.45u ng=1
xm_ax2rpp bax2p p2b vcm vdd sg13_lv_pmos w=0.5u l=0.3u ng=1
xm_ax2rnn bax2n p2 vcm vss sg13_lv_nmos w=0.5u l=0.45u ng=1
xm_ax2rnp bax2n p2b vcm vdd sg13_lv_pmos w=0.5u l=0.3u ng=1

* Input w3 into set A, straight (this is -x3)
xm_aw3pn baw3p p1 w3p vss sg13_lv_nmos w=0.3u l=0.45u ng=1
xm_aw3pp baw3p p1b w3p vdd sg13_lv_pmos w=0.3u l=0.3u ng=1
xm_aw3nn baw3n p1 w3n vss sg13_lv_nmos w=0.3u l=0.45u ng=1
xm_aw3np baw3n p1b w3n vdd sg13_lv_pmos w=0.3u l=0.3u ng=1
xw_aw3p baw3p vss cparasitic c=2f
xw_aw3n baw3n vss cparasitic c=2f
* Reset the w3 bottom plates to vcm
xm_aw3rpn baw3p p2 vcm vss sg13_lv_nmos w=0.5u l=0.45u ng=1
xm_aw3rpp baw3p p2b vcm vdd sg13_lv_pmos w=0.5u l=0.3u ng=1
xm_aw3rnn baw3n p2 vcm vss sg13_lv_nmos w=0.5u l=0.45u ng=1
xm_aw3rnp baw3n p2b vcm vdd sg13_lv_pmos w=0.5u l=0.3u ng=1

* Reset the set A summing nodes to vcm
xm_aresetpn sap p2 vcm vss sg13_lv_nmos w=1u l=0.45u ng=1 $ 1 um gives a 5 ns reset of the 240 fF node at ss_cold
xm_aresetpp sap p2b vcm vdd sg13_lv_pmos w=1u l=0.3u ng=1
xm_aresetnn san p2 vcm vss sg13_lv_nmos w=1u l=0.45u ng=1
xm_aresetnp san p2b vcm vdd sg13_lv_pmos w=1u l=0.3u ng=1

**** Set B: tracks while p2 is high, reset while p1 is high

* Sampling capacitors, p side
xc_bxp sbp bbxp cap_cmim w=5.72u l=5.72u
xc_bx1p sbp bbx1p cap_cmim w=5.72u l=5.72u
xc_bx2p sbp bbx2p cap_cmim w=5.72u l=5.72u
xc_bw3p sbp bbw3p cap_cmim w=5.72u l=5.72u
xw_bsump sbp vss cparasitic c=3f

* Sampling capacitors, n side
xc_bxn sbn bbxn cap_cmim w=5.72u l=5.72u
xc_bx1n sbn bbx1n cap_cmim w=5.72u l=5.72u
xc_bx2n sbn bbx2n cap_cmim w=5.72u l=5.72u
xc_bw3n sbn bbw3n cap_cmim w=5.72u l=5.72u
xw_bsumn sbn vss cparasitic c=3f

* Input x into set B
xm_bxpn bbxp p2 xp vss sg13_lv_nmos w=0.3u l=0.45u ng=1
xm_bxpp bbxp p2b xp vdd sg13_lv_pmos w=0.3u l=0.3u ng=1
xm_bxnn bbxn p2 xn vss sg13_lv_nmos w=0.3u l=0.45u ng=1
xm_bxnp bbxn p2b xn vdd sg13_lv_pmos w=0.3u l=0.3u ng=1
xw_bxp bbxp vss cparasitic c=2f
xw_bxn bbxn vss cparasitic c=2f
* Reset the x bottom plates to vcm
xm_bxrpn bbxp p1 vcm vss sg13_lv_nmos w=0.5u l=0.45u ng=1
xm_bxrpp bbxp p1b vcm vdd sg13_lv_pmos w=0.5u l=0.3u ng=1
xm_bxrnn bbxn p1 vcm vss sg13_lv_nmos w=0.5u l=0.45u ng=1
xm_bxrnp bbxn p1b vcm vdd sg13_lv_pmos w=0.5u l=0.3u ng=1

* Input x1 into set B
xm_bx1pn bbx1p p2 x1p vss sg13_lv_nmos w=0.3u l=0.45u ng=1
xm_bx1pp bbx1p p2b x1p vdd sg13_lv_pmos w=0.3u l=0.3u ng=1
xm_bx1nn bbx1n p2 x1n vss sg13_lv_nmos w=0.3u l=0.45u ng=1
xm_bx1np bbx1n p2b x1n vdd sg13_lv_pmos w=0.3u l=0.3u ng=1
xw_bx1p bbx1p vss cparasitic c=2f
xw_bx1n bbx1n vss cparasitic c=2f
* Reset the x1 bottom plates to vcm
xm_bx1rpn bbx1p p1 vcm vss sg13_lv_nmos w=0.5u l=0.45u ng=1
xm_bx1rpp bbx1p p1b vcm vdd sg13_lv_pmos w=0.5u l=0.3u ng=1
xm_bx1rnn bbx1n p1 vcm vss sg13_lv_nmos w=0.5u l=0.45u ng=1
xm_bx1rnp bbx1n p1b vcm vdd sg13_lv_pmos w=0.5u l=0.3u ng=1

* Input x2 into set B
xm_bx2pn bbx2p p2 x2p vss sg13_lv_nmos w=0.3u l=0.45u ng=1
xm_bx2pp bbx2p p2b x2p vdd sg13_lv_pmos w=0.3u l=0.3u ng=1
xm_bx2nn bbx2n p2 x2n vss sg13_lv_nmos w=0.3u l=0.45u ng=1
xm_bx2np bbx2n p2b x2n vdd sg13_lv_pmos w=0.3u l=0.3u ng=1
xw_bx2p bbx2p vss cparasitic c=2f
xw_bx2n bbx2n vss cparasitic c=2f
* Reset the x2 bottom plates to vcm
xm_bx2rpn bbx2p p1 vcm vss sg13_lv_nmos w=0.5u l=0.45u ng=1
xm_bx2rpp bbx2p p1b vcm vdd sg13_lv_pmos w=0.5u l=0.3u ng=1
xm_bx2rnn bbx2n p1 vcm vss sg13_lv_nmos w=0.5u l=0.45u ng=1
xm_bx2rnp bbx2n p1b vcm vdd sg13_lv_pmos w=0.5u l=0.3u ng=1

* Input w3 into set B, crossed
xm_bw3pn bbw3p p2 w3n vss sg13_lv_nmos w=0.3u l=0.45u ng=1
xm_bw3pp bbw3p p2b w3n vdd sg13_lv_pmos w=0.3u l=0.3u ng=1
xm_bw3nn bbw3n p2 w3p vss sg13_lv_nmos w=0.3u l=0.45u ng=1
xm_bw3np bbw3n p2b w3p vdd sg13_lv_pmos w=0.3u l=0.3u ng=1
xw_bw3p bbw3p vss cparasitic c=2f
xw_bw3n bbw3n vss cparasitic c=2f
* Reset the w3 bottom plates to vcm
xm_bw3rpn bbw3p p1 vcm vss sg13_lv_nmos w=0.5u l=0.45u ng=1
xm_bw3rpp bbw3p p1b vcm vdd sg13_lv_pmos w=0.5u l=0.3u ng=1
xm_bw3rnn bbw3n p1 vcm vss sg13_lv_nmos w=0.5u l=0.45u ng=1
xm_bw3rnp bbw3n p1b vcm vdd sg13_lv_pmos w=0.5u l=0.3u ng=1

* Reset the set B summing nodes to vcm
xm_bresetpn sbp p1 vcm vss sg13_lv_nmos w=1u l=0.45u ng=1
xm_bresetpp sbp p1b vcm vdd sg13_lv_pmos w=1u l=0.3u ng=1
xm_bresetnn sbn p1 vcm vss sg13_lv_nmos w=1u l=0.45u ng=1
xm_bresetnp sbn p1b vcm vdd sg13_lv_pmos w=1u l=0.3u ng=1

.ends summer
