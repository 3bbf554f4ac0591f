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
* 1 um by 0.5 um, about 7 fF of gate (Cox W L) per input on the summer nodes
xm_inp dp inp vss vss sg13_lv_nmos w=1u l=0.5u ng=1
* Same as the other signal device
xm_inn dn inn vss vss sg13_lv_nmos w=1u l=0.5u ng=1

* Reference pair, crossed so that the threshold is refp - refn
* Equal to the signal pair, so the threshold gain is one
xm_refn dp refn vss vss sg13_lv_nmos w=1u l=0.5u ng=1
* Equal to the signal pair
xm_refp dn refp vss vss sg13_lv_nmos w=1u l=0.5u ng=1

* Clocked switches
* 1 um, weaker than the inputs, so dp and dn stay low and the inputs in triode
xm_switchp sa latch dp vss sg13_lv_nmos w=1u l=0.13u ng=1
* Same as the other clocked switch
xm_switchn sb latch dn vss sg13_lv_nmos w=1u l=0.13u ng=1

* Cross-coupled latch
* NMOS half, l=0.3u for the lower threshold near mid-rail at 1.08 V
xm_latchna xa xb sa vss sg13_lv_nmos w=0.7u l=0.3u ng=1
* Same as the other latch NMOS
xm_latchnb xb xa sb vss sg13_lv_nmos w=0.7u l=0.3u ng=1
* PMOS half, sized with the NMOS to keep xa and xb light
xm_latchpa xa xb vdd vdd sg13_lv_pmos w=0.7u l=0.13u ng=1
* Same as the other latch PMOS
xm_latchpb xb xa vdd vdd sg13_lv_pmos w=0.7u l=0.13u ng=1

* Precharge while latch is low
* Output precharge, near minimum because the reset lasts 47 ns
xm_resetxa xa latch vdd vdd sg13_lv_pmos w=0.22u l=0.13u ng=1
* Same as the other output precharge
xm_resetxb xb latch vdd vdd sg13_lv_pmos w=0.22u l=0.13u ng=1
* Precharge of the latch NMOS sources, so both sides start alike
xm_resetsa sa latch vdd vdd sg13_lv_pmos w=0.22u l=0.13u ng=1
* Same as the other source precharge
xm_resetsb sb latch vdd vdd sg13_lv_pmos w=0.22u l=0.13u ng=1

* Buffers between the latch and the set-reset latch
* The load of a NAND input depends on the bit the latch stores. Driven
* straight from xa and xb, that difference biased each decision against the
* last one. Two small inverters give both sides the same load.
* First inverter of the xa side, minimum load on xa
xm_bufa1n xa1 xa vss vss sg13_lv_nmos w=0.22u l=0.13u ng=1
* PMOS of the first xa inverter
xm_bufa1p xa1 xa vdd vdd sg13_lv_pmos w=0.44u l=0.13u ng=1
* Second inverter of the xa side, drives the NAND input
xm_bufa2n xa2 xa1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
* PMOS of the second xa inverter
xm_bufa2p xa2 xa1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
* First inverter of the xb side
xm_bufb1n xb1 xb vss vss sg13_lv_nmos w=0.22u l=0.13u ng=1
* PMOS of the first xb inverter
xm_bufb1p xb1 xb vdd vdd sg13_lv_pmos w=0.44u l=0.13u ng=1
* Second inverter of the xb side
xm_bufb2n xb2 xb1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
* PMOS of the second xb inverter
xm_bufb2p xb2 xb1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1

* NAND set-reset latch
* Both inputs are high while latch is low, so the last decision is held
* Set NMOS of the q gate, 1 um for a fast set
xm_qn1 nq xa2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* Feedback NMOS of the q gate
xm_qn2 q qb nq vss sg13_lv_nmos w=1u l=0.13u ng=1
* Set pull-up of the q gate
xm_qp1 q xa2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* Feedback pull-up of the q gate
xm_qp2 q qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* Set NMOS of the qb gate, the mirror of the q gate
xm_qbn1 nqb xb2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* Feedback NMOS of the qb gate
xm_qbn2 qb q nqb vss sg13_lv_nmos w=1u l=0.13u ng=1
* Set pull-up of the qb gate
xm_qbp1 qb xb2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* Feedback pull-up of the qb gate
xm_qbp2 qb q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* Output drivers
* NMOS of the out driver, 1 um for a 0.2 ns edge into 30 fF at ss_cold
xm_outn out qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* PMOS of the out driver, twice the NMOS
xm_outp out qb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* NMOS of the outb driver
xm_outbn outb q vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* PMOS of the outb driver
xm_outbp outb q vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

.ends comparator
