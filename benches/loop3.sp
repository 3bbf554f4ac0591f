loop3: ota2 loop gain in the fs/2 section's integration phase

* supplies and references
vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
vrefn vrefn 0 {vrefn}

* bias current into the pin
ibias vdd ibias 10u
xbias ibias vbp vbn vcmlo vdd 0 bias

* phases held with p1 high and p2 low
vp1 p1s 0 {vdd}
rp1 p1s p1 100
vp1b p1bs 0 0
rp1b p1bs p1b 100
vp2 p2s 0 0
rp2 p2s p2 100
vp2b p2bs 0 {vdd}
rp2b p2bs p2b 100

xota vgp vgn ap an cmo cmi vbp vbn vcm p1 p1b p2 p2b vdd 0 ota2

* differential loop break, node a on the OTA side and node b on the feedback side
vinjp bp ap dc 0 ac 0
vinjn bn an dc 0 ac 0
iinjp 0 bp dc 0 ac 0
iinjn 0 bn dc 0 ac 0

* common-mode loop break
vcinj cmi cmo dc 0 ac 0
icinj 0 cmi dc 0 ac 0

* sampling capacitors, bottom plates on vrefn as in the integration phase
xcsp1 vgp vrefn cap_cmim w=8.11u l=8.11u
xcsn1 vgn vrefn cap_cmim w=8.11u l=8.11u

* integrating capacitors to the opposite output
xcip1 vgp bn cap_cmim w=8.11u l=8.11u
xcin1 vgn bp cap_cmim w=8.11u l=8.11u

* virtual-ground switch junctions and wiring
xwgp vgp 0 cparasitic c=10f
xwgn vgn 0 cparasitic c=10f

* output load: the tracking summer set, switch junctions and 20 fF wiring
xlmp ap vcm cap_cmim w=5.7u l=5.7u
xlmn an vcm cap_cmim w=5.7u l=5.7u
xwop ap 0 cparasitic c=30f
xwon an 0 cparasitic c=30f

* DC paths. Only the differential output feeds back, referred to vcmlo, and cmo
* settles where the switched CMFB leaves it (vbn plus the output common-mode error).
* 100 MOhm rather than 1 TOhm, because the input pair's gate leakage (about 15 pA)
* would move the virtual grounds by volts through 1 TOhm. Both resistors are far
* above the capacitor impedances near the unity-gain frequencies.
bdcp fbp 0 v = v(vcmlo) + 0.5*(v(bn) - v(bp))
rdcp fbp vgp 100Meg
bdcn fbn 0 v = v(vcmlo) + 0.5*(v(bp) - v(bn))
rdcn fbn vgn 100Meg
bdcc fbc 0 v = v(vbn) + 0.5*(v(ap) + v(an)) - v(vcm)
rdcc fbc cmo 100Meg

.control
save v(ap) v(an) v(bp) v(bn) v(vgp) v(vgn) v(cmo) v(cmi) v(vcmlo) v(vcm) i(vinjp) i(vinjn) i(vcinj)

* record the operating point for the post script's check
op
let outcm = 0.5*(v(ap) + v(an))
let outdiff = v(ap) - v(an)
let vgcm = 0.5*(v(vgp) + v(vgn))
let vcmlo = v(vcmlo)
let vcm = v(vcm)
echo "outcm $&outcm" > op.txt
echo "outdiff $&outdiff" >> op.txt
echo "vgcm $&vgcm" >> op.txt
echo "vcmlo $&vcmlo" >> op.txt
echo "vcm $&vcm" >> op.txt

* differential loop, voltage injection
alter @vinjp[acmag] = 0.5
alter @vinjn[acmag] = 0.5
alter @vinjn[acphase] = 180
ac dec 20 10 10g
let tv = -(v(ap) - v(an))/(v(bp) - v(bn))
let gain = (v(ap) - v(an))/(v(vgp) - v(vgn))
wrdata diff_tv.dat tv
wrdata gain.dat gain

* differential loop, current injection
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 0.5
alter @iinjn[acmag] = 0.5
alter @iinjn[acphase] = 180
ac dec 20 10 10g
let through = i(vinjn) - i(vinjp)
let ti = -through/(through + 1)
wrdata diff_ti.dat ti

* common-mode loop, voltage injection
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0
alter @vcinj[acmag] = 1
ac dec 20 10 10g
let tv = -v(cmo)/v(cmi)
wrdata cm_tv.dat tv

* common-mode loop, current injection
alter @vcinj[acmag] = 0
alter @icinj[acmag] = 1
ac dec 20 10 10g
let ti = i(vcinj)/(1 - i(vcinj))
wrdata cm_ti.dat ti
.endc

.end
