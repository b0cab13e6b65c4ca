.include bias.spice
.include capin.spice
.include ota.spice
.include pseudor.spice
.include cmfb.spice

.subckt pitgain inp inn outp outn ibias g0 g1 vdd vss
xbias ibias vcm vbnc vbp vdd vss bias
xcapin inp inn sump sumn outp outn g0 g1 vdd vss capin
xota sump sumn outp outn vcmfb ibias vbnc vbp vdd vss ota
xpseudor sump sumn outp outn vcm ibias vbp g0 g1 vdd vss pseudor
xcmfb outp outn vcm vcmfb ibias vbp vdd vss cmfb

* ESTIMATED WIRE LOADS
* Summing nodes run the length of the 20 pF array on its top-plate side.
xwsump sump vss cparasitic c=50f
xwsumn sumn vss cparasitic c=50f
xwoutp outp vss cparasitic c=20f
xwoutn outn vss cparasitic c=20f
xwinp inp vss cparasitic c=20f
xwinn inn vss cparasitic c=20f
xwcmfb vcmfb vss cparasitic c=10f
xwvcm vcm vss cparasitic c=10f
xwibias ibias vss cparasitic c=10f
xwvbp vbp vss cparasitic c=10f
xwvbnc vbnc vss cparasitic c=10f
.ends
