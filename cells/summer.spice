* Quantizer summer, two sets
.subckt summer xp xn x1p x1n x2p x2n w3p w3n vcm sp sn p1 p1b p2 p2b zerob tapb senseb vdd vss

* The gain is g = 50 fF / (200 fF + 10 fF load + about 28 fF of parasitics)
* = 4/19 = 0.2105, the ratio the ladder taps are cut to. Most of the
* parasitic part is the four comparator signal gates on sp and sn, about
* 25 fF against the 10 fF load, so the gates and not capacitor ratios alone
* set the gain. Over the corners the held gain sits 0.1% (tt), 0.5% (ff_cold)
* and 2.4% (ss_cold) under the ladder's ratio, which moves the outer
* thresholds outwards by up to 15 mV referred to V (quantizer testbench,
* schematic). The ideal loop loses about 0.5 dB only when the outer thresholds
* move by 30 mV in that pattern, and a larger load would lower g and so raise
* every comparator offset referred to V, so the load stays small.
* The held value also carries the charge that the input switches release as
* the phase ends. The load is trimmed so that the held gain comes out at
* 0.2098 (quantizer testbench at tt, schematic).

* At ss_cold (1.08 V, -40 C) both devices of a transmission gate are near
* threshold around 0.6 V. NMOS switches use l=0.45u and PMOS l=0.3u, because
* minimum-length devices have a higher threshold in this kit (reverse
* short-channel effect), so the longer ones conduct several times better there.

**** Set A: tracks while p1 is high, reset while p2 is high

* Sampling capacitors, p side
xc_axp sumap baxp cap_cmim w=5.72u l=5.72u $ 5.72 um square is 50 fF, the unit of the sum
xc_ax1p sumap bax1p cap_cmim w=5.72u l=5.72u
xc_ax2p sumap bax2p cap_cmim w=5.72u l=5.72u
xc_aw3p sumap baw3p cap_cmim w=5.72u l=5.72u
xc_aloadp sumap vss cap_cmim w=3.62u l=3.62u $ load, trimmed for a held gain of 0.2095 at tt with plate switches of 0.5 um by 0.3 um in the comparators
xw_asump sumap vss cparasitic c=3f $ wiring of the summing node

* Sampling capacitors, n side
xc_axn suman baxn cap_cmim w=5.72u l=5.72u
xc_ax1n suman bax1n cap_cmim w=5.72u l=5.72u
xc_ax2n suman bax2n cap_cmim w=5.72u l=5.72u
xc_aw3n suman baw3n cap_cmim w=5.72u l=5.72u
xc_aloadn suman vss cap_cmim w=3.62u l=3.62u
xw_asumn suman vss cparasitic c=3f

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
xm_aresetpn sumap p2 vcm vss sg13_lv_nmos w=1u l=0.45u ng=1 $ 1 um gives a 5 ns reset of the 240 fF node at ss_cold
xm_aresetpp sumap p2b vcm vdd sg13_lv_pmos w=1u l=0.3u ng=1
xm_aresetnn suman p2 vcm vss sg13_lv_nmos w=1u l=0.45u ng=1
xm_aresetnp suman p2b vcm vdd sg13_lv_pmos w=1u l=0.3u ng=1

* Connect set A to the comparators
xm_amuxpn sp selecta sumap vss sg13_lv_nmos w=0.5u l=0.45u ng=1 $ 0.5 um lets sp and sn follow the summing node within 2 ns
xm_amuxpp sp selectab sumap vdd sg13_lv_pmos w=0.5u l=0.3u ng=1
xm_amuxnn sn selecta suman vss sg13_lv_nmos w=0.5u l=0.45u ng=1
xm_amuxnp sn selectab suman vdd sg13_lv_pmos w=0.5u l=0.3u ng=1

**** Set B: tracks while p2 is high, reset while p1 is high

* Sampling capacitors, p side
xc_bxp sumbp bbxp cap_cmim w=5.72u l=5.72u
xc_bx1p sumbp bbx1p cap_cmim w=5.72u l=5.72u
xc_bx2p sumbp bbx2p cap_cmim w=5.72u l=5.72u
xc_bw3p sumbp bbw3p cap_cmim w=5.72u l=5.72u
xc_bloadp sumbp vss cap_cmim w=3.62u l=3.62u
xw_bsump sumbp vss cparasitic c=3f

* Sampling capacitors, n side
xc_bxn sumbn bbxn cap_cmim w=5.72u l=5.72u
xc_bx1n sumbn bbx1n cap_cmim w=5.72u l=5.72u
xc_bx2n sumbn bbx2n cap_cmim w=5.72u l=5.72u
xc_bw3n sumbn bbw3n cap_cmim w=5.72u l=5.72u
xc_bloadn sumbn vss cap_cmim w=3.62u l=3.62u
xw_bsumn sumbn vss cparasitic c=3f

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
xm_bresetpn sumbp p1 vcm vss sg13_lv_nmos w=1u l=0.45u ng=1
xm_bresetpp sumbp p1b vcm vdd sg13_lv_pmos w=1u l=0.3u ng=1
xm_bresetnn sumbn p1 vcm vss sg13_lv_nmos w=1u l=0.45u ng=1
xm_bresetnp sumbn p1b vcm vdd sg13_lv_pmos w=1u l=0.3u ng=1

* Connect set B to the comparators
xm_bmuxpn sp selectb sumbp vss sg13_lv_nmos w=0.5u l=0.45u ng=1
xm_bmuxpp sp selectbb sumbp vdd sg13_lv_pmos w=0.5u l=0.3u ng=1
xm_bmuxnn sn selectb sumbn vss sg13_lv_nmos w=0.5u l=0.45u ng=1
xm_bmuxnp sn selectbb sumbn vdd sg13_lv_pmos w=0.5u l=0.3u ng=1

* Wiring of the comparator signal nodes
xw_sp sp vss cparasitic c=5f
xw_sn sn vss cparasitic c=5f

**** Mux timing
* Each set stays on sp and sn from 1 to 2 ns after its own phase rises until
* the other phase rises. In the latch gap sp and sn therefore stay on the
* summing node, which holds V once its bottom plates are open. The
* comparators see no switch charge there, and their own latch-edge charge
* spreads over the 240 fF node once the mux has settled. For the 1 to 2 ns
* after each phase rises neither set is on and sp is shorted to sn. That
* clears the last sum from their 30 fF, so none of it carries into the next
* sample.

* Delay p1 by 1 to 2 ns for the set input of its latch
xm_p1dly1n p1dly1 p1 vss vss sg13_lv_nmos w=0.3u l=1u ng=1 $ l=1u sets the delay
xm_p1dly1p p1dly1 p1 vdd vdd sg13_lv_pmos w=0.6u l=1u ng=1
xm_p1dly2n p1dly2 p1dly1 vss vss sg13_lv_nmos w=0.3u l=1u ng=1
xm_p1dly2p p1dly2 p1dly1 vdd vdd sg13_lv_pmos w=0.6u l=1u ng=1
xm_p1dly3n p1dly3 p1dly2 vss vss sg13_lv_nmos w=0.3u l=1u ng=1
xm_p1dly3p p1dly3 p1dly2 vdd vdd sg13_lv_pmos w=0.6u l=1u ng=1
xm_p1dly4n p1d p1dly3 vss vss sg13_lv_nmos w=0.3u l=1u ng=1
xm_p1dly4p p1d p1dly3 vdd vdd sg13_lv_pmos w=0.6u l=1u ng=1

* Delay p2 by 1 to 2 ns for the set input of its latch
xm_p2dly1n p2dly1 p2 vss vss sg13_lv_nmos w=0.3u l=1u ng=1
xm_p2dly1p p2dly1 p2 vdd vdd sg13_lv_pmos w=0.6u l=1u ng=1
xm_p2dly2n p2dly2 p2dly1 vss vss sg13_lv_nmos w=0.3u l=1u ng=1
xm_p2dly2p p2dly2 p2dly1 vdd vdd sg13_lv_pmos w=0.6u l=1u ng=1
xm_p2dly3n p2dly3 p2dly2 vss vss sg13_lv_nmos w=0.3u l=1u ng=1
xm_p2dly3p p2dly3 p2dly2 vdd vdd sg13_lv_pmos w=0.6u l=1u ng=1
xm_p2dly4n p2d p2dly3 vss vss sg13_lv_nmos w=0.3u l=1u ng=1
xm_p2dly4p p2d p2dly3 vdd vdd sg13_lv_pmos w=0.6u l=1u ng=1

* Latch for set A: set by p1d, cleared by p2
* selectab is the complement and drives the PMOS halves of the set A mux
xm_selap1 selam1 p2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ pull-ups of 0.6 um for a 0.1 ns edge into the mux gates
xm_selap2 selecta selectab selam1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xm_selan1 selecta p2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ pull-downs at minimum logic size
xm_selan2 selecta selectab vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm_selap3 selam2 p1d vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xm_selap4 selectab selecta selam2 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xm_selan3 selectab p1d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm_selan4 selectab selecta vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* Latch for set B: set by p2d, cleared by p1
* selectbb is the complement and drives the PMOS halves of the set B mux
xm_selbp1 selbm1 p1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xm_selbp2 selectb selectbb selbm1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xm_selbn1 selectb p1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm_selbn2 selectb selectbb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm_selbp3 selbm2 p2d vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xm_selbp4 selectbb selectb selbm2 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xm_selbn3 selectbb p2d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm_selbn4 selectbb selectb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* Clear sp against sn while neither set is on
xm_clearp1 clearm selecta vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ NOR of selecta and selectb at minimum logic size
xm_clearp2 clear selectb clearm vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xm_clearn1 clear selecta vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm_clearn2 clear selectb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm_clearbn clearb clear vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ complement
xm_clearbp clearb clear vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xm_clearsn sp clear sn vss sg13_lv_nmos w=1u l=0.45u ng=1 $ 1 um clears 30 fF well inside the delay
xm_clearsp sp clearb sn vdd sg13_lv_pmos w=1u l=0.3u ng=1

**** Comparator zeroing
* The comparators store their offsets during the first part of each phase,
* while zerob is low, and read sp and sn for the rest of it. The window ends
* when a copy of the phase, slowed by an RC, crosses an inverter threshold.
* The charge on the RC node left from the last phase shortens the window to
* about 0.6 RC (13 ns at tt). At its end the stage feedback opens first (zerob
* rises), then the plates leave the taps (tapb rises), then they join sp and
* sn (senseb falls), each about 0.4 ns after the last, so no tap is ever
* shorted to a summing node.

* Slow copies of p1 and p2
xr_p1slow p1 p1slow vss rhigh w=0.5u l=74.4u $ 220 kOhm with 100 fF, a slow ramp that sets the window
xc_p1slow p1slow vss cap_cmim w=8.08u l=8.08u
xm_p1s1n p1s1 p1slow vss vss sg13_lv_nmos w=0.3u l=1u ng=1 $ long devices limit the crowbar current on the slow ramp
xm_p1s1p p1s1 p1slow vdd vdd sg13_lv_pmos w=0.6u l=1u ng=1
xm_p1s2n p1s2 p1s1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm_p1s2p p1s2 p1s1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xm_p1s3n p1early p1s2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm_p1s3p p1early p1s2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xr_p2slow p2 p2slow vss rhigh w=0.5u l=74.4u
xc_p2slow p2slow vss cap_cmim w=8.08u l=8.08u
xm_p2s1n p2s1 p2slow vss vss sg13_lv_nmos w=0.3u l=1u ng=1
xm_p2s1p p2s1 p2slow vdd vdd sg13_lv_pmos w=0.6u l=1u ng=1
xm_p2s2n p2s2 p2s1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm_p2s2p p2s2 p2s1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xm_p2s3n p2early p2s2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm_p2s3p p2early p2s2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* Window: zerob = not (p1 and p1early, or p2 and p2early)
xm_zn1 zerob p1 zn1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ 0.6 um stacks for a 0.2 ns edge into the sixteen feedback gates and wiring
xm_zn2 zn1 p1early vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xm_zn3 zerob p2 zn2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xm_zn4 zn2 p2early vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xm_zp1 zp1 p1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xm_zp2 zp1 p1early vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xm_zp3 zerob p2 zp1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xm_zp4 zerob p2early zp1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1

* Delay zerob into tapb
xm_td1n td1 zerob vss vss sg13_lv_nmos w=0.3u l=1u ng=1 $ l=1u sets about 0.5 ns between the steps
xm_td1p td1 zerob vdd vdd sg13_lv_pmos w=0.6u l=1u ng=1
xm_td2n tapb td1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ drives eight plate switch gates
xm_td2p tapb td1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* Delay tapb once more, then senseb = not (zerob and delayed tapb)
xm_sd1n sd1 tapb vss vss sg13_lv_nmos w=0.3u l=1u ng=1
xm_sd1p sd1 tapb vdd vdd sg13_lv_pmos w=0.6u l=1u ng=1
xm_sd2n sd2 sd1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm_sd2p sd2 sd1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xm_sn1 senseb zerob sn1 vss sg13_lv_nmos w=2u l=0.13u ng=1
xm_sn2 sn1 sd2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xm_sp1 senseb zerob vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xm_sp2 senseb sd2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* Wiring of the zeroing lines to the four comparators
xw_zerob zerob vss cparasitic c=20f
xw_tapb tapb vss cparasitic c=20f
xw_senseb senseb vss cparasitic c=20f

.ends summer
