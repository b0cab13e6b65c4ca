pitgain OTA input common-mode window
.include ../circuit/pitgain.spice
.include fixture.spice
.param g0v=0 g1v=0

* OTA, ITS BIAS AND OUTPUT CMFB
xbias ibias vcm vbnc vbp vdd 0 bias
xota oip oin outp outn vcmfb ibias vbnc vbp vdd 0 ota
xcmfb outp outn vcm vcmfb ibias vbp vdd 0 cmfb

* INPUT DRIVE
* vicm moves the OTA input CM. The output DM is held at zero by a servo whose
* corner is far below 1 mHz, so at 10 Hz the OTA runs open loop.
vicm icm 0 {vdd/2}
vacd acd 0 dc 0 ac 1
eoip oip icm vol='0.5*v(acd) - 0.5*v(servo)'
eoin oin icm vol='-0.5*v(acd) + 0.5*v(servo)'
eodm odm 0 vol='v(outp) - v(outn)'
rservo odm servo 1e9
cservo servo 0 1e3
.save outp outn

.control
set num_threads=1
* The CMFB sense stacks defeat Newton at slow_cold, so every operating point is the
* state 10 ms after the sources are applied. At 10 us steps the fs crossing at 1.32 V
* and 85 C stopped with "timestep too small", so the steps are 5 us.
optran 0 0 0 5u 10m 0
let vmid = @vicm[dc]
set vmid = "$&vmid"
ac lin 1 10 10
let gnom = db(mag(v(outp) - v(outn)))
set gnom = "$&gnom"
echo "gain_10hz_db = $gnom"

* Step 10 mV at a time each way until the 10 Hz gain has fallen 1 dB, at most 40 steps.
* A side that never falls within 400 mV is reported as 400 mV, a lower bound.
* Counters are shell variables, since every ac run starts a new plot.
set down = 41
set up = 41
foreach dir -1 1
  set found = 41
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40
    if $found = 41
      let vnew = $vmid + $dir * $k * 0.01
      alter vicm dc = $&vnew
      ac lin 1 10 10
      let g = db(mag(v(outp) - v(outn)))
      if g < $gnom - 1
        set found = $k
      end
    end
  end
  if $dir < 0
    set down = $found
  else
    set up = $found
  end
end
let down_mv = ($down - 1) * 10
let up_mv = ($up - 1) * 10
let margin_mv = down_mv
if up_mv < down_mv
  let margin_mv = up_mv
end
echo "down_mv = $&down_mv"
echo "up_mv = $&up_mv"
echo "margin_mv = $&margin_mv"
.endc
.end
