* Quantizer comparator
.subckt comparator inp inn refp refn latch zerob tapb senseb out outb vdd vss

* Two preamplifier stages ahead of a StrongARM latch. While zerob is low
* the input capacitors sit on the reference taps and both stages are closed
* on themselves, so the capacitors store the taps and both offsets. The
* plates then move from the taps to inp and inn, and the first stage sees
* (inp - refp) - (inn - refn) whatever the common mode of either side.

* Plate switches
xm_tapp plp tapb refp vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ 0.5 um by 0.3 um left the plate on sp 8 mV high after 30 ns, since near 0.53 V a PMOS is in weak inversion
xm_tapn pln tapb refn vdd sg13_lv_pmos w=2u l=0.13u ng=1
xm_sensep plp senseb inp vdd sg13_lv_pmos w=2u l=0.13u ng=1
xm_sensen pln senseb inn vdd sg13_lv_pmos w=2u l=0.13u ng=1

* Input capacitors
xc_inp gp plp cap_cmim w=2.53u l=2.53u $ 10 fF, four times the gate behind it
xc_inn gn pln cap_cmim w=2.53u l=2.53u

* First stage, closed on itself while zerob is low
xm_sigp pa gp cs1 vss sg13_lv_nmos w=0.4u l=0.4u ng=1 $ small gate behind the input capacitors, since the stored level removes the pair's offset
xm_sign pb gn cs1 vss sg13_lv_nmos w=0.4u l=0.4u ng=1
xr_tail1 cs1 vss vss rhigh w=0.5u l=4.2u $ 12.5 kOhm
xr_loadpa vdd pa vss rhigh w=0.5u l=16.9u $ 50 kOhm, since 200 kOhm on the 30 fF store did not settle in the 13 ns zeroing window
xr_loadpb vdd pb vss rhigh w=0.5u l=16.9u
xm_closepa gp zerob pa vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ small, because its charge lands on the gate straight at the input
xm_closepb gn zerob pb vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* Offset storage
xc_storea pa la cap_cmim w=4.5u l=4.5u $ 30 fF, five times the second stage input so that little gain is lost
xc_storeb pb lb cap_cmim w=4.5u l=4.5u

* Second stage, closed on itself while zerob is low
xm_ampa ma la cs2 vss sg13_lv_nmos w=1u l=0.5u ng=1
xm_ampb mb lb cs2 vss sg13_lv_nmos w=1u l=0.5u ng=1
xr_tail2 cs2 vss vss rhigh w=0.5u l=33.8u $ 100 kOhm puts ma and mb near 0.8 V at every corner
xr_loadma vdd ma vss rhigh w=0.5u l=67.6u
xr_loadmb vdd mb vss rhigh w=0.5u l=67.6u
xm_closea la zerob ma vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ small, because its charge lands on la when it opens
xm_closeb lb zerob mb vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* StrongARM latch
xm_ina da ma tail vss sg13_lv_nmos w=1u l=0.3u ng=1 $ the preamplifier gain divides this pair's offset
xm_inb db mb tail vss sg13_lv_nmos w=1u l=0.3u ng=1
xm_tail tail latch vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xm_latchna xa xb da vss sg13_lv_nmos w=0.7u l=0.13u ng=1
xm_latchnb xb xa db vss sg13_lv_nmos w=0.7u l=0.13u ng=1
xm_latchpa xa xb vdd vdd sg13_lv_pmos w=0.7u l=0.13u ng=1
xm_latchpb xb xa vdd vdd sg13_lv_pmos w=0.7u l=0.13u ng=1

* Precharge while latch is low
xm_resetxa xa latch vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xm_resetxb xb latch vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xm_resetda da latch vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xm_resetdb db latch vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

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
