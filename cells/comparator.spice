* Quantizer comparator
.subckt comparator inp inn refp refn latch out outb vdd vss

* Input devices use l=0.25u. Minimum-length devices have a higher threshold in
* this kit (reverse short-channel effect), and at ss_cold with the inputs at
* 0.6 V the longer device carries about three times the current per width.

* Tail switch
* 3 um keeps the tail near ground while four input devices conduct
xm_tail tail latch vss vss sg13_lv_nmos w=3u l=0.13u ng=3

* Signal pair
* 1 um keeps the load on the floating summer nodes near 3.5 fF a side
xm_inp dp inp tail vss sg13_lv_nmos w=1u l=0.25u ng=1
* Same as the other signal device
xm_inn dn inn tail vss sg13_lv_nmos w=1u l=0.25u ng=1

* Reference pair, crossed so that the threshold is refp - refn
* Equal to the signal pair, so both pairs have the same gm and the threshold gain is one
xm_refn dp refn tail vss sg13_lv_nmos w=1u l=0.25u ng=1
* Equal to the signal pair
xm_refp dn refp tail vss sg13_lv_nmos w=1u l=0.25u ng=1

* Kickback cancellation
* When the latch rises, the tail falls from about 0.3 V to ground and the
* input channels form, pulling the gates down. sp and sn float at that moment
* on about 20 fF, so four comparators would drop them by over 0.3 V. Each gate
* therefore carries a dummy NMOS with source and drain on the latch line, whose
* channel vanishes on the same edge and returns the charge. 0.7 um of dummy per
* 1 um of input nulls the step to within about 10 mV at tt, ss_cold and ff_cold.
* Dummy on inp, 0.7 of the input width
xm_dinp latch inp latch vss sg13_lv_nmos w=0.7u l=0.25u ng=1
* Dummy on inn
xm_dinn latch inn latch vss sg13_lv_nmos w=0.7u l=0.25u ng=1
* Dummy on refp, so the ladder taps see no net step either
xm_drefp latch refp latch vss sg13_lv_nmos w=0.7u l=0.25u ng=1
* Dummy on refn
xm_drefn latch refn latch vss sg13_lv_nmos w=0.7u l=0.25u ng=1

* Cross-coupled latch
* NMOS half, l=0.3u for the lower threshold near mid-rail at 1.08 V
xm_latchna xa xb dp vss sg13_lv_nmos w=0.7u l=0.3u ng=1
* Same as the other latch NMOS
xm_latchnb xb xa dn vss sg13_lv_nmos w=0.7u l=0.3u ng=1
* PMOS half, sized with the NMOS to keep xa and xb light
xm_latchpa xa xb vdd vdd sg13_lv_pmos w=0.7u l=0.13u ng=1
* Same as the other latch PMOS
xm_latchpb xb xa vdd vdd sg13_lv_pmos w=0.7u l=0.13u ng=1

* Precharge while latch is low
* Output precharge, near minimum because the reset lasts 47 ns
xm_resetxa xa latch vdd vdd sg13_lv_pmos w=0.22u l=0.13u ng=1
* Same as the other output precharge
xm_resetxb xb latch vdd vdd sg13_lv_pmos w=0.22u l=0.13u ng=1
* Input-drain precharge, so no charge is left from the last decision
xm_resetdp dp latch vdd vdd sg13_lv_pmos w=0.22u l=0.13u ng=1
* Same as the other input-drain precharge
xm_resetdn dn latch vdd vdd sg13_lv_pmos w=0.22u l=0.13u ng=1

* NAND set-reset latch
* Both inputs are high during precharge, so the latch holds the last decision.
* xa and xb drive the grounded NMOS of each stack, whose channel is on in
* either stored state, so both see the same load and the stored bit does not
* bias the next decision.
* Grounded NMOS of the q gate, small to keep xa light
xm_qn1 nq xa vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1
* Feedback NMOS of the q gate
xm_qn2 q qb nq vss sg13_lv_nmos w=0.7u l=0.13u ng=1
* Set pull-up of the q gate
xm_qp1 q xa vdd vdd sg13_lv_pmos w=0.7u l=0.13u ng=1
* Feedback pull-up of the q gate
xm_qp2 q qb vdd vdd sg13_lv_pmos w=0.7u l=0.13u ng=1
* Grounded NMOS of the qb gate, the mirror of the q gate
xm_qbn1 nqb xb vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1
* Feedback NMOS of the qb gate
xm_qbn2 qb q nqb vss sg13_lv_nmos w=0.7u l=0.13u ng=1
* Set pull-up of the qb gate
xm_qbp1 qb xb vdd vdd sg13_lv_pmos w=0.7u l=0.13u ng=1
* Feedback pull-up of the qb gate
xm_qbp2 qb q vdd vdd sg13_lv_pmos w=0.7u l=0.13u ng=1

* Output drivers
* Each inverter loads q or qb alike and keeps the 30 fF logic load off the latch
* NMOS of the out driver, 1 um for a 0.2 ns edge into 30 fF at ss_cold
xm_outn out qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* PMOS of the out driver, twice the NMOS
xm_outp out qb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* NMOS of the outb driver
xm_outbn outb q vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* PMOS of the outb driver
xm_outbp outb q vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

.ends comparator
