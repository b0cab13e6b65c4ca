* ELECTRODE
* vin is the differential electrode signal, vecm its common mode. A bench that
* sets tone gets a 40 Hz sine from tonedelay on, one that sets ramp a 1 ms supply
* ramp, one that sets cmstep an electrode CM held at 0 V until 20 ms, and one that
* sets dmstep a differential electrode step at dmdelay, half on each side.
.param tone=0 tonedelay=0 ramp=0 cmstep=0 dmstep=0 dmdelay=1 dmedge=1u
vecm ecm 0 dc {vdd/2} pwl(0 {vdd/2*(1-cmstep)} 20m {vdd/2*(1-cmstep)} 20.01m {vdd/2})
ven en ecm dc 0
vin ep0 en dc 0 sin(0 {tone} 40 {tonedelay})
vstepp ep ep0 dc 0 pwl(0 0 {dmdelay} 0 {dmdelay+dmedge} {dmstep/2})
vstepn en1 en dc 0 pwl(0 0 {dmdelay} 0 {dmdelay+dmedge} {-dmstep/2})
rsp ep inp 10k
rsn en1 inn 10k

* SUPPLY, REFERENCE CURRENT AND GAIN PINS
vdd vdd 0 dc {vdd} pwl(0 {vdd*(1-ramp)} 1m {vdd})
iref vdd ibias 100n
* A bench that sets iramp lets the bench current rise with the supply: irampd takes
* it back at t = 0 and lets go of it over the supply ramp. iref stays a plain source,
* since the model bench reads its value from this line.
.param iramp=0
irampd ibias vdd dc 0 pwl(0 {100n*iramp} 1m 0)
rref vdd ibias 1g
cref vdd ibias 1p
vg0 g0drive 0 {g0v*vdd}
vg1 g1drive 0 {g1v*vdd}
rg0 g0ramp g0 1k
rg1 g1ramp g1 1k

* A bench that sets pinramp lets the gain pins rise with the supply. The ramp is a
* source of its own, so that alter on vg0 and vg1 still sets the gain code.
.param pinramp=0
vr0 g0ramp g0drive dc 0 pwl(0 {-g0v*vdd*pinramp} 1m 0)
vr1 g1ramp g1drive dc 0 pwl(0 {-g1v*vdd*pinramp} 1m 0)

* ADC SAMPLING LOAD
cloadp outp 0 5p
cloadn outn 0 5p

.option method=gear reltol=1e-4
