pitgain OTA open-loop gain, OTA alone
.include ../circuit/pitgain.spice

* REFERENCE CURRENT AND BENCH BIAS
vdd vdd 0 dc {vdd}
iref vdd ibias 100n
rref vdd ibias 1g
cref vdd ibias 1p
xbias ibias vcm vbnc vbp vdd 0 bias

* OTA AND ADC LOAD
xota ip in op on vcmfb ibias vbnc vbp vdd 0 ota
cloadp op 0 5p
cloadn on 0 5p

* INPUT DRIVE
* The output DM is held at zero by a servo that crosses far below 1 mHz,
* so at 10 mHz and above the OTA runs open loop.
vicm icm 0 {vdd/2}
vacd acd 0 dc 0 ac 1
eip ip icm vol='0.5*v(acd) - 0.5*v(servo)'
ein in icm vol='-0.5*v(acd) + 0.5*v(servo)'
eodm odm 0 vol='v(op) - v(on)'
rservo odm servo 1e9
cservo servo 0 1e3

* OUTPUT CM LOOP
* The bench stands in for cmfb: vcmfb rises 40 mV for every mV of output CM above
* VDD/2. The clamp keeps the start-up transient out of the state with both outputs
* at ground and M5 off.
ecm vcmfb 0 vol='max(0.1, min(0.8, 0.3 + 20*(v(op) + v(on) - v(vdd))))'
.save op on ip in vcmfb vdd

.option method=gear reltol=1e-4
.control
set num_threads=1
* The MR strings defeat Newton, so the operating point is the state 20 ms
* after the sources are applied.
optran 0 0 0 10u 20m 0
op
let vocm_err_mv = 1000 * (0.5 * (v(op) + v(on)) - 0.5 * v(vdd))
let vodm_mv = 1000 * (v(op) - v(on))
let vcmfb_mv = 1000 * v(vcmfb)
echo "vocm_op_err_mv = $&vocm_err_mv"
echo "vodm_op_mv = $&vodm_mv"
echo "vcmfb_op_mv = $&vcmfb_mv"
ac dec 20 1e-3 1e8
let aol = db((v(op) - v(on)) / (v(ip) - v(in)))
meas ac a0 find aol at=0.01
meas ac fu when aol=0
* The OTA has more poles past 30 kHz, so its unity-gain frequency lies far below A0 times p1.
let fu_mhz = fu / 1e6
echo "a0_db = $&a0"
echo "fu_mhz = $&fu_mhz"
.endc
.end
