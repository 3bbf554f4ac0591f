* Quantizer comparator
.subckt comparator inp inn refp refn latch out outb vdd vss

* The latch is a StrongARM whose clocked switches sit above the input devices
* instead of in a shared tail. The input sources stay at ground and their
* drains rest at ground while latch is low, so the input channels do not
* change at the latch edge. This matters because on the time scale of a
* decision sp and sn sit behind the mux resistance on about 30 fF of their
* own. With a tail switch the forming channels pulled them down far enough
* that the signal pair lost its gm against the reference pair on the stiff
* ladder taps.
* The inputs work in triode, where the current is linear in the gate voltage,
* so the decision is the sign of (inp + refn) - (inn + refp) largely whatever
* the common mode of each pair. They use l=0.5u, which has a lower threshold
* than the minimum length in this kit (reverse short-channel effect) and keeps
* them in strong inversion at 0.6 V and ss_cold.

* Signal pair
xm_inp dp inp vss vss sg13_lv_nmos w=1u l=0.5u ng=1 $ about 7 fF of gate (Cox W L) per input on the summer nodes
xm_inn dn inn vss vss sg13_lv_nmos w=1u l=0.5u ng=1

* Reference pair, crossed so that the threshold is refp - refn
xm_refn dp refn vss vss sg13_lv_nmos w=1u l=0.5u ng=1 $ equal to the signal pair, so the threshold gain is one
xm_refp dn refp vss vss sg13_lv_nmos w=1u l=0.5u ng=1

* Clocked switches
xm_switchp sa latch dp vss sg13_lv_nmos w=1u l=0.13u ng=1 $ weaker than the inputs, so dp and dn stay low and the inputs in triode
xm_switchn sb latch dn vss sg13_lv_nmos w=1u l=0.13u ng=1

* Cross-coupled latch
xm_latchna xa xb sa vss sg13_lv_nmos w=0.7u l=0.3u ng=1 $ l=0.3u for the lower threshold near mid-rail at 1.08 V
xm_latchnb xb xa sb vss sg13_lv_nmos w=0.7u l=0.3u ng=1
xm_latchpa xa xb vdd vdd sg13_lv_pmos w=0.7u l=0.13u ng=1 $ sized with the NMOS to keep xa and xb light
xm_latchpb xb xa vdd vdd sg13_lv_pmos w=0.7u l=0.13u ng=1

* Precharge while latch is low
xm_resetxa xa latch vdd vdd sg13_lv_pmos w=0.22u l=0.13u ng=1 $ near minimum, because the reset lasts 47 ns
xm_resetxb xb latch vdd vdd sg13_lv_pmos w=0.22u l=0.13u ng=1
xm_resetsa sa latch vdd vdd sg13_lv_pmos w=0.22u l=0.13u ng=1 $ latch NMOS sources too, so both sides start alike
xm_resetsb sb latch vdd vdd sg13_lv_pmos w=0.22u l=0.13u ng=1

* Buffers between the latch and the set-reset latch
* The load of a NAND input depends on the bit the latch stores. Driven
* straight from xa and xb, that difference biased each decision against the
* last one. Two small inverters give both sides the same load.
xm_bufa1n xa1 xa vss vss sg13_lv_nmos w=0.22u l=0.13u ng=1 $ first inverters at minimum load on xa and xb
xm_bufa1p xa1 xa vdd vdd sg13_lv_pmos w=0.44u l=0.13u ng=1
xm_bufb1n xb1 xb vss vss sg13_lv_nmos w=0.22u l=0.13u ng=1
xm_bufb1p xb1 xb vdd vdd sg13_lv_pmos w=0.44u l=0.13u ng=1
xm_bufa2n xa2 xa1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ second inverters drive the NAND inputs
xm_bufa2p xa2 xa1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xm_bufb2n xb2 xb1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xm_bufb2p xb2 xb1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1

* NAND set-reset latch
* Both inputs are high while latch is low, so the last decision is held.
xm_qn1 nq xa2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ 1 um throughout for a fast set
xm_qn2 q qb nq vss sg13_lv_nmos w=1u l=0.13u ng=1
xm_qp1 q xa2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm_qp2 q qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm_qbn1 nqb xb2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xm_qbn2 qb q nqb vss sg13_lv_nmos w=1u l=0.13u ng=1
xm_qbp1 qb xb2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm_qbp2 qb q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* Output drivers
xm_outn out qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ 1 um for a 0.2 ns edge into 30 fF at ss_cold, PMOS twice the NMOS
xm_outp out qb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xm_outbn outb q vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xm_outbp outb q vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

.ends comparator
