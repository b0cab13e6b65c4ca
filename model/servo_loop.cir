pitgain summing-node DM and CM servo loops, behavioural
* Element values come from servo_values.cir in the working folder (tools/servo_loop.py writes it).
.include servo_values.cir

* CASE
.param brk=0 gain40=0 fs0=0 tfs=20m vod0=0 ibench=0

* GAIN CODE
.param cfb={gain40 ? cf40 : cf60} cin={gain40 ? cin40 : cin60} al={gain40 ? al40 : al60}
.param wkc={wk*cfb/cf60} vl={lpswing/al}
.param vimax={2*irange/k} visoft={0.1*irange/k}
.param x0={vdd*0.5*ln((1 + vod0/vdd)/(1 - vod0/vdd))}

* SUMMING NODES
cinp sump 0 {cin}
cinn sumn 0 {cin}
cparp sump 0 {cpar}
cparn sumn 0 {cpar}
cfp sump outn {cfb}
cfn sumn outp {cfb}
ileakp sump 0 dc {ileak}
ileakn sumn 0 dc {ileak}
* A DM current leaves one summing node and enters the other in halves, so ibench
* and the injection move the output DM at their own value over cfb.
ibenchp sump 0 dc {ibench/2}
ibenchn 0 sumn dc {ibench/2}

* OTA
bota 0 x i=a0*(v(sump) - v(sumn))
rota x 0 1
cota x 0 {1/(6.283185307179586*p1)}
boutp outp 0 v=vdd/2 + vdd/2*tanh(v(x)/vdd)
boutn outn 0 v=vdd/2 - vdd/2*tanh(v(x)/vdd)

* LOOP BREAKS
* Above about 1e-12 Hz the servos read the test sources instead of the loop, while the DC
* path through rhold keeps the operating point of the closed loops.
bvod vod 0 v=v(outp) - v(outn)
rhold vod hold 1e12
chold hold 0 1
vtest test hold dc 0 ac 1
bsense sense 0 v=brk*v(test) + (1 - brk)*v(vod)
bcme cme 0 v=(v(sump) + v(sumn))/2 - vdd/2
rholdcm cme holdcm 1e12
choldcm holdcm 0 1
vtestcm testcm holdcm dc 0 ac 1
bcmsense cmsense 0 v=brk*v(testcm) + (1 - brk)*v(cme)

* FAST SETTLE
vfs fs 0 pwl(0 {fs0} {tfs} {fs0} {tfs + 10u} 0)
bwin win 0 v=0.5*(tanh((vwin - v(sense))/knee) + tanh((vwin + v(sense))/knee))
bfastp sump 0 i=ifast*v(fs)*0.5*(tanh((v(sense) - vwin)/knee) - tanh((-v(sense) - vwin)/knee))
bfastn 0 sumn i=ifast*v(fs)*0.5*(tanh((v(sense) - vwin)/knee) - tanh((-v(sense) - vwin)/knee))
bscale scale 0 v=v(fs)*v(win)

* PROPORTIONAL PATH
* The input transconductor saturates and the feedback one does not, so v(lp) stays
* within lpswing without a clamp on the node.
blp 0 lp i=wl*(1 + (nfast - 1)*v(scale))*(al*vl*tanh(v(sense)/vl) - v(lp))
clp lp 0 1
blpp lpp 0 v=vdd/2 + v(lp)/2
blpn lpn 0 v=vdd/2 - v(lp)/2
cpp sump lpn {cp}
cpn sumn lpp {cp}

* INTEGRAL PATH
* Each output device of the integrator's transconductor leaves saturation within a
* few visoft of vimax, which holds the node inside +-vimax without a clamp.
bint 0 int i=wkc*(1 + (nfast*nfast - 1)*v(scale))*vk*0.5*(
+ (1 + tanh(v(sense)/vk))*0.5*(1 - tanh((v(int) - vimax)/visoft))
+ - (1 - tanh(v(sense)/vk))*0.5*(1 + tanh((v(int) + vimax)/visoft)))
cint int 0 1
binjp sump 0 i=irange/2*tanh(k*v(int)/irange)
binjn 0 sumn i=irange/2*tanh(k*v(int)/irange)

* CM SERVO
* The source and the sink of each side stand at iq/2, so each side's small-signal
* transconductance is iq/nut.
bcma cma 0 v=vdd/2*tanh(acm*v(cmsense)/(vdd/2))
bcmp sump 0 i=icmax*tanh(iq*sinh(v(cma)/nut)/icmax)
bcmn sumn 0 i=icmax*tanh(iq*sinh(v(cma)/nut)/icmax)

.ic v(x)={x0} v(sump)={vdd/2} v(sumn)={vdd/2} v(lp)=0 v(int)=0
* Sparse 1.3 loses the DM loop gain above a few hertz, where the matrix spans some 25
* decades, so the deck asks for KLU.
.option klu method=gear reltol=1e-6 abstol=1e-18 vntol=1e-9 chgtol=1e-20 itl1=500 itl4=100

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* LOOPS AT 60 DB
alterparam brk=1
reset
op
let cm_error_mv = 1000*v(cme)
echo "cm_error_mv = $&cm_error_mv"
ac dec 40 1m 100k
let tdm = -v(vod)/v(test)
let tcm = -v(cme)/v(testcm)
wrdata loop60.txt real(tdm) imag(tdm) real(tcm) imag(tcm)

alterparam fs0=1
alterparam tfs=1e6
reset
ac dec 40 1m 100k
let tdm = -v(vod)/v(test)
wrdata fast60.txt real(tdm) imag(tdm)

* LOOPS AT 40 DB
alterparam gain40=1
alterparam fs0=0
reset
ac dec 40 1m 100k
let tdm = -v(vod)/v(test)
wrdata loop40.txt real(tdm) imag(tdm)

alterparam fs0=1
reset
ac dec 40 1m 100k
let tdm = -v(vod)/v(test)
wrdata fast40.txt real(tdm) imag(tdm)

* RECOVERY FROM THE RAILS
* ngspice can end a transient early and still exit with status 0, so every run
* checks its own end time.
alterparam brk=0
alterparam gain40=0
alterparam fs0=0
alterparam tfs=20m
alterparam vod0={vdd - 0.1}
reset
destroy all
tran 1m 10 0 2m
if time[length(time) - 1] < 10
  echo "Error: recover_pos stopped early"
  quit 1
end
wrdata recover_pos.txt v(vod)

alterparam vod0={0.1 - vdd}
reset
destroy all
tran 1m 10 0 2m
if time[length(time) - 1] < 10
  echo "Error: recover_neg stopped early"
  quit 1
end
wrdata recover_neg.txt v(vod)

alterparam fs0=1
alterparam vod0={vdd - 0.1}
reset
destroy all
tran 10u 1 0 1m
if time[length(time) - 1] < 1
  echo "Error: recover_pos_fast stopped early"
  quit 1
end
wrdata recover_pos_fast.txt v(vod)

alterparam vod0={0.1 - vdd}
reset
destroy all
tran 10u 1 0 1m
if time[length(time) - 1] < 1
  echo "Error: recover_neg_fast stopped early"
  quit 1
end
wrdata recover_neg_fast.txt v(vod)

* RELEASE OF FSETTLE WITH A DM CURRENT
alterparam vod0=0
alterparam ibench={0.9*irange}
reset
destroy all
tran 10u 2 0 1m
if time[length(time) - 1] < 2
  echo "Error: release_pos stopped early"
  quit 1
end
wrdata release_pos.txt v(vod) v(int)

alterparam ibench={-0.9*irange}
reset
destroy all
tran 10u 2 0 1m
if time[length(time) - 1] < 2
  echo "Error: release_neg stopped early"
  quit 1
end
wrdata release_neg.txt v(vod) v(int)

alterparam ibench={irange/1.5}
reset
destroy all
tran 10u 2 0 1m
if time[length(time) - 1] < 2
  echo "Error: release_rule stopped early"
  quit 1
end
wrdata release_rule.txt v(vod) v(int)

alterparam ibench={idm_nominal}
reset
destroy all
tran 10u 2 0 1m
if time[length(time) - 1] < 2
  echo "Error: release_nominal stopped early"
  quit 1
end
wrdata release_nominal.txt v(vod) v(int)
.endc
.end
