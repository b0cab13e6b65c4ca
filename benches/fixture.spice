* ELECTRODE
* vin is the differential electrode signal for AC, vecm its common mode. A bench
* that sets tone gets a 40 Hz sine from tonedelay to toneend and again from
* tonedelay2 to toneend2, one that sets cmtone a 50 Hz common-mode sine over the same
* windows, one that sets ramp a 1 ms supply ramp,
* one that sets cmstep an electrode CM held at 0 V until 20 ms, and one that
* sets dmstep a differential electrode step at dmdelay, half on each side.
.param tone=0 tonedelay=0 toneend=1e3 tonedelay2=0 toneend2=0 cmtone=0
.param ramp=0 cmstep=0 dmstep=0 dmdelay=1 dmedge=1u
vecm ecm0 0 dc {vdd/2} pwl(0 {vdd/2*(1-cmstep)} 20m {vdd/2*(1-cmstep)} 20.01m {vdd/2})
bcmtone ecm ecm0 v = {cmtone} * sin(2 * pi * 50 * time) * ((time >= {tonedelay}) * (time < {toneend}) + (time >= {tonedelay2}) * (time < {toneend2}))
ven en ecm dc 0
vin ep1 en dc 0
btone ep0 ep1 v = {tone} * sin(2 * pi * 40 * time) * ((time >= {tonedelay}) * (time < {toneend}) + (time >= {tonedelay2}) * (time < {toneend2}))
vstepp ep ep0 dc 0 pwl(0 0 {dmdelay} 0 {dmdelay+dmedge} {dmstep/2})
vstepn en1 en dc 0 pwl(0 0 {dmdelay} 0 {dmdelay+dmedge} {-dmstep/2})
rsp ep inp 10k
rsn en1 inn 10k

* SUPPLY, REFERENCE CURRENT AND GAIN PINS
* A bench that sets gainstep moves both pins from the g0v, g1v levels to the
* other setting at gaindelay.
.param gainstep=0 gaindelay=1
vdd vdd 0 dc {vdd} pwl(0 {vdd*(1-ramp)} 1m {vdd})
iref vdd ibias 100n
rref vdd ibias 1g
cref vdd ibias 1p
vg0 g0drive0 0 {g0v*vdd}
vg1 g1drive0 0 {g1v*vdd}
vgs0 g0drive g0drive0 dc 0 pwl(0 0 {gaindelay} 0 {gaindelay+10u} {gainstep*vdd})
vgs1 g1drive g1drive0 dc 0 pwl(0 0 {gaindelay} 0 {gaindelay+10u} {gainstep*vdd})
rg0 g0drive g0 1k
rg1 g1drive g1 1k

* ADC SAMPLING LOAD
cloadp outp 0 5p
cloadn outn 0 5p

.option method=gear reltol=1e-4
