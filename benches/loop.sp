pitgain loop gain at the OTA outputs, differential and common mode
.include ../circuit/pitgain.spice
.include fixture.spice
.param g0v=0 g1v=0

* FIVE LEAVES, AS IN THE TOP LEVEL
xbias ibias vcm vbnc vbp vdd 0 bias
xcapin inp inn sump sumn outp outn g0 g1 vdd 0 capin
xota sump sumn oap oan vcmfb ibias vbnc vbp vdd 0 ota
xpseudor sump sumn outp outn vcm ibias vbp g0 g1 vdd 0 pseudor
xcmfb outp outn vcm vcmfb ibias vbp vdd 0 cmfb
xwsump sump 0 cparasitic c=50f
xwsumn sumn 0 cparasitic c=50f
xwoutp outp 0 cparasitic c=20f
xwoutn outn 0 cparasitic c=20f
xwcmfb vcmfb 0 cparasitic c=10f

* PROBES
* A series voltage and a shunt current injection at each OTA output. They carry no DC.
vprp oap outp dc 0 ac 0
vprn oan outn dc 0 ac 0
iprp 0 outp dc 0 ac 0
iprn 0 outn dc 0 ac 0
.save oap outp oan outn i(vprp) i(vprn)

.control
set num_threads=1
* The pA-level summing-node loops defeat Newton, so every operating point is the
* state 20 ms after the sources are applied.
optran 0 0 0 10u 20m 0
* Two injections per loop: voltage, then current. The driver and load impedances and the
* forward gain follow from the four readings, so T = -K Zl / (Zl + Zd).
let vsup = @vdd[dc]
* 1: differential at 40 dB, 2: common mode, 3: differential at 60 dB
foreach mode 1 2 3
  if $mode = 3
    alter vg0 dc = $&vsup
    alter vg1 dc = $&vsup
  end
  let sgn = -1
  if $mode = 2
    let sgn = 1
  end
  alter @vprp[acmag] = 1
  alter @vprn[acmag] = 1
  alter @vprn[acphase] = 0
  if sgn < 0
    alter @vprn[acphase] = 180
  end
  alter @iprp[acmag] = 0
  alter @iprn[acmag] = 0
  ac dec 20 0.1 1e8
  let va1 = v(oap)
  let vb1 = v(outp)
  let ip1 = i(vprp)
  set vplot = $curplot
  alter @vprp[acmag] = 0
  alter @vprn[acmag] = 0
  alter @iprp[acmag] = 1
  alter @iprn[acmag] = 1
  alter @iprn[acphase] = 0
  if sgn < 0
    alter @iprn[acphase] = 180
  end
  ac dec 20 0.1 1e8
  let va1 = {$vplot}.va1
  let vb1 = {$vplot}.vb1
  let ip1 = {$vplot}.ip1
  let v2 = v(outp)
  let ip2 = i(vprp)
  let det = ip2 * vb1 - v2 * ip1
  let kfwd = (ip2 * va1 - v2 * ip1) / det
  let zdrv = v2 / det
  let zld = vb1 / ip1
  let tloop = -kfwd * zld / (zld + zdrv)
  let tdb = db(tloop)
  let tph = 180 / pi * cph(tloop)
  meas ac fc when tdb=0 fall=1
  meas ac phc find tph at=fc
  let pm = 180 + phc
  if $mode = 1
    echo "pm40_deg = $&pm"
    echo "fc40_hz = $&fc"
  end
  if $mode = 2
    echo "cm_pm_deg = $&pm"
    echo "fc_cm_hz = $&fc"
  end
  if $mode = 3
    echo "pm60_deg = $&pm"
    echo "fc60_hz = $&fc"
  end
end
.endc
.end
