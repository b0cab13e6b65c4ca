pitgain bias levels, bias cell alone
.include ../circuit/pitgain.spice

* SUPPLY AND REFERENCE CURRENT
vdd vdd 0 dc {vdd}
iref vdd ibias 100n
rref vdd ibias 1g
cref vdd ibias 1p

xbias ibias vcm vbnc vbp vdd 0 bias

* TOP-LEVEL LOADS
* Every block that takes a bias level in pitgain hangs on it here, with its summing
* nodes and outputs held at VDD/2, and each net carries its wire load from pitgain.
vhalf half 0 {vdd/2}
xota half half half half vcmfb ibias vbnc vbp vdd 0 ota
xpseudor half half half half vcm ibias vbp vdd vdd vdd 0 pseudor
xcmfb half half vcm vcmfb ibias vbp vdd 0 cmfb
xwvcm vcm 0 cparasitic c=10f
xwibias ibias 0 cparasitic c=10f
xwvbp vbp 0 cparasitic c=10f
xwvbnc vbnc 0 cparasitic c=10f
xwcmfb vcmfb 0 cparasitic c=10f
.save ibias vbnc vbp vcm vdd

.option method=gear reltol=1e-4
.control
set num_threads=1
* The pseudo-resistor stacks of cmfb and pseudor defeat Newton, so the operating
* point is the state 20 ms after the sources are applied.
optran 0 0 0 10u 20m 0
op
let vbn_mv = 1000 * v(ibias)
let vbnc_mv = 1000 * v(vbnc)
let vbp_mv = 1000 * v(vbp)
let vcm_err_mv = 1000 * (v(vcm) - 0.5 * v(vdd))
echo "vbn_mv = $&vbn_mv"
echo "vbnc_mv = $&vbnc_mv"
echo "vbp_mv = $&vbp_mv"
echo "vcm_err_mv = $&vcm_err_mv"
.endc
.end
