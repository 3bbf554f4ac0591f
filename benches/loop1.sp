loop1: ota1 loop gain in both integration phases of the first integrator

* supplies and references
vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
vrefn vrefn 0 {vrefn}

* bias current into the pin
ibias vdd ibias 10u
xbias ibias vbp vbn vcmlo vdd 0 bias

* phases held in one integration phase, p1 high (CMFB set A across the outputs) while vphase is 1 and p2 high
* (set B) while it is 0
vphase phase 0 1
bp1 p1s 0 v = v(vdd)*v(phase)
rp1 p1s p1 100
bp1b p1bs 0 v = v(vdd)*(1 - v(phase))
rp1b p1bs p1b 100
bp2 p2s 0 v = v(vdd)*(1 - v(phase))
rp2 p2s p2 100
bp2b p2bs 0 v = v(vdd)*v(phase)
rp2b p2bs p2b 100

xota vgp vgn ap an cmo cmi vbp vbn vcm p1 p1b p2 p2b vdd 0 ota1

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
xcsp2 vgp vrefn cap_cmim w=8.11u l=8.11u
xcsp3 vgp vrefn cap_cmim w=8.11u l=8.11u
xcsp4 vgp vrefn cap_cmim w=8.11u l=8.11u
xcsn1 vgn vrefn cap_cmim w=8.11u l=8.11u
xcsn2 vgn vrefn cap_cmim w=8.11u l=8.11u
xcsn3 vgn vrefn cap_cmim w=8.11u l=8.11u
xcsn4 vgn vrefn cap_cmim w=8.11u l=8.11u

* integrating capacitors to the opposite output
xcip1 vgp bn cap_cmim w=8.11u l=8.11u
xcip2 vgp bn cap_cmim w=8.11u l=8.11u
xcip3 vgp bn cap_cmim w=8.11u l=8.11u
xcip4 vgp bn cap_cmim w=8.11u l=8.11u
xcin1 vgn bp cap_cmim w=8.11u l=8.11u
xcin2 vgn bp cap_cmim w=8.11u l=8.11u
xcin3 vgn bp cap_cmim w=8.11u l=8.11u
xcin4 vgn bp cap_cmim w=8.11u l=8.11u

* virtual-ground switch junctions and wiring
xwgp vgp 0 cparasitic c=15f
xwgn vgn 0 cparasitic c=15f

* output load: integrator2 sampling capacitor, summer capacitor, switch junctions and 20 fF wiring
xlsp ap vcmlo cap_cmim w=8.11u l=8.11u
xlmp ap vcm cap_cmim w=5.7u l=5.7u
xlsn an vcmlo cap_cmim w=8.11u l=8.11u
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

* run every analysis in p1, then in p2
foreach phase p1 p2
  echo "progress: loop1 in $phase"
  alter @vinjp[acmag] = 0
  alter @vinjn[acmag] = 0
  alter @iinjp[acmag] = 0
  alter @iinjn[acmag] = 0
  alter @vcinj[acmag] = 0
  alter @icinj[acmag] = 0

  * record the operating point for the post script's check
  op
  let outcm = 0.5*(v(ap) + v(an))
  let outdiff = v(ap) - v(an)
  let vgcm = 0.5*(v(vgp) + v(vgn))
  let vcmlo = v(vcmlo)
  let vcm = v(vcm)
  echo "outcm $&outcm" > {$phase}_op.txt
  echo "outdiff $&outdiff" >> {$phase}_op.txt
  echo "vgcm $&vgcm" >> {$phase}_op.txt
  echo "vcmlo $&vcmlo" >> {$phase}_op.txt
  echo "vcm $&vcm" >> {$phase}_op.txt

  * differential loop, voltage injection
  alter @vinjp[acmag] = 0.5
  alter @vinjn[acmag] = 0.5
  alter @vinjn[acphase] = 180
  ac dec 20 10 10g
  let tv = -(v(ap) - v(an))/(v(bp) - v(bn))
  let gain = (v(ap) - v(an))/(v(vgp) - v(vgn))
  wrdata {$phase}_diff_tv.dat tv
  wrdata {$phase}_gain.dat gain

  * differential loop, current injection
  alter @vinjp[acmag] = 0
  alter @vinjn[acmag] = 0
  alter @iinjp[acmag] = 0.5
  alter @iinjn[acmag] = 0.5
  alter @iinjn[acphase] = 180
  ac dec 20 10 10g
  let through = i(vinjn) - i(vinjp)
  let ti = -through/(through + 1)
  wrdata {$phase}_diff_ti.dat ti

  * common-mode loop, voltage injection
  alter @iinjp[acmag] = 0
  alter @iinjn[acmag] = 0
  alter @vcinj[acmag] = 1
  ac dec 20 10 10g
  let tv = -v(cmo)/v(cmi)
  wrdata {$phase}_cm_tv.dat tv

  * common-mode loop, current injection
  alter @vcinj[acmag] = 0
  alter @icinj[acmag] = 1
  ac dec 20 10 10g
  let ti = i(vcinj)/(1 - i(vcinj))
  wrdata {$phase}_cm_ti.dat ti

  * hold p2 high for the next pass
  alter vphase dc = 0
end
.endc

.end
