.subckt pseudor sump sumn outp outn vcm vbn vbp g0 g1 vdd vss


* PSEUDO-RESISTOR STACKS
* Four back-to-back elements per side, so each sees 50 mV of the 0.2 V peak swing.
* They carry about a femtoamp and no longer set the high-pass corner; the DM servo does.
* Wells sit at vdd: the reverse body bias keeps each element near 2e13 Ohm at tt and
* 1e12 Ohm at fast_hot, where tied to the middle node it would fall to 1e10 Ohm.
XRP1A sump mp1 mp1 vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XRP1B rp1 mp1 mp1 vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XRP2A rp1 mp2 mp2 vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XRP2B rp2 mp2 mp2 vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XRP3A rp2 mp3 mp3 vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XRP3B rp3 mp3 mp3 vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XRP4A rp3 mp4 mp4 vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XRP4B outn mp4 mp4 vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XRN1A sumn mn1 mn1 vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XRN1B rn1 mn1 mn1 vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XRN2A rn1 mn2 mn2 vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XRN2B rn2 mn2 mn2 vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XRN3A rn2 mn3 mn3 vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XRN3B rn3 mn3 mn3 vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XRN4A rn3 mn4 mn4 vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XRN4B outp mn4 mn4 vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* DIFFERENTIAL DC SERVO
* A proportional-integral loop on the output DM, in picoamps. Every device whose current
* matters at the picoamp level is thick-oxide sg13_hv: its gate draws no tunnelling current,
* and its threshold keeps the off current of a long device in the femtoamps at fast_hot.
* Crossover near 0.6 Hz at tt. Crossover and zero follow the reference currents, the
* capacitor ratios and UT, not the corner's leakage.

* PICOAMP REFERENCE
* A 1:267 W/L step from 25 nA gives 189 pA at tt, twice what the ratio predicts, and 153
* to 242 pA over the corners (the bias block with these six devices alone). It flows in
* the wide pp diode.
* The diode current is kept high because pp holds about 1 pF of tail gates and must
* settle in a millisecond. The W/L steps do not hold over corners: a 0.3u/30u tail
* carries 0.41 pA at tt, 0.06 pA at slow_cold and 1.2 pA at fast_hot (one-device runs).
XBR1 pa vbn vss vss sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; half a vbn unit, 25 nA
XBR2 pa pa vdd vdd sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XBR3 na pa vdd vdd sg13_hv_pmos w=0.3u l=40u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; about 190 pA
XBR4 na na vss vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XBR5 pp na vss vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; copies XBR4
XBR6 pp pp vdd vdd sg13_hv_pmos w=7.5u l=1u ng=1 as=2.55p ad=2.55p ps=15.7u pd=15.7u    ; 750 times the W/L of a 0.3u/30u tail

* OUTPUT ATTENUATOR
* One divider between the outputs gives two taps: gip/gin at about 1/4 of the output DM
* for the integrator, gpp/gpn at 1/65 for the proportional pair. Every element is the
* same back-to-back pair of diode-connected 1u/1u devices in their own wells, three in
* series outside, one inside and eight in parallel in the middle, so the DC ratio holds
* at every corner and the divider never clips a large output. At slow_cold the elements
* reach 10 TOhm and the capacitors carry the ratio. They are large against the pair
* gates, which would otherwise pull the taps towards the tails at power-up.
XAP1A ap1m ap1m outp outp sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XAP1B ap1m ap1m ap1 ap1 sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XAP2A ap2m ap2m ap1 ap1 sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XAP2B ap2m ap2m ap2 ap2 sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XAP3A ap3m ap3m ap2 ap2 sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XAP3B ap3m ap3m gip gip sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XAP4A ap4m ap4m gip gip sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XAP4B ap4m ap4m gpp gpp sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XAM1A am1m am1m gpp gpp sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XAM1B am1m am1m gpn gpn sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XAM2A am2m am2m gpp gpp sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XAM2B am2m am2m gpn gpn sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XAM3A am3m am3m gpp gpp sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XAM3B am3m am3m gpn gpn sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XAM4A am4m am4m gpp gpp sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XAM4B am4m am4m gpn gpn sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XAM5A am5m am5m gpp gpp sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XAM5B am5m am5m gpn gpn sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XAM6A am6m am6m gpp gpp sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XAM6B am6m am6m gpn gpn sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XAM7A am7m am7m gpp gpp sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XAM7B am7m am7m gpn gpn sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XAM8A am8m am8m gpp gpp sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XAM8B am8m am8m gpn gpn sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XAN4A an4m an4m gpn gpn sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XAN4B an4m an4m gin gin sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XAN3A an3m an3m gin gin sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XAN3B an3m an3m an2 an2 sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XAN2A an2m an2m an2 an2 sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XAN2B an2m an2m an1 an1 sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XAN1A an1m an1m an1 an1 sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XAN1B an1m an1m outn outn sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCAP outp gip cap_cmim w=11.5u l=11.5u    ; 200 fF across three elements
XCBP gip gpp cap_cmim w=19.9u l=19.9u    ; 600 fF across one
XCM gpp gpn cap_cmim w=56.5u l=56.5u    ; 4.8 pF across eight in parallel
XCBN gpn gin cap_cmim w=19.9u l=19.9u
XCAN outn gin cap_cmim w=11.5u l=11.5u

* INTEGRATOR
* Miller integrator, output ctd. A static current error at y moves the settled output DM
* by that error over the integrator's few picosiemens, so the first stage runs below a
* picoamp on large devices. At power-up C_i holds ctd at y, the level of the replica yr,
* which is where the integral pair is balanced.
XG1T gt pp vdd vdd sg13_hv_pmos w=0.3u l=13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; below a picoamp
XG1P y gip gt gt sg13_hv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    ; 32 um^2 for offset
XG1N y1 gin gt gt sg13_hv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XG1D y1 y1 vss vss sg13_hv_nmos w=2u l=20u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XG1M y y1 vss vss sg13_hv_nmos w=2u l=20u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XG2 ctd y vss vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XG2L ctd pa vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; about 6 nA
XG2R yr yr vss vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    ; replica of XG2 at the same current
XG2RL yr pa vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCI1 ctd y cap_cmim w=81.6u l=81.6u    ; C_i = 40 pF in four
XCI2 ctd y cap_cmim w=81.6u l=81.6u
XCI3 ctd y cap_cmim w=81.6u l=81.6u
XCI4 ctd y cap_cmim w=81.6u l=81.6u

* LARGE-SIGNAL PATH
* Once the output DM passes about 1 V the integrator pair has long been saturated, and
* its 1 pA would slew ctd by 25 mV/s. Two pairs with a 1:3000 W/L ratio then drive y
* with up to 40 pA. Inside the signal window they add a few percent to the integrator's
* current at most, and the two sides cancel.
XQ1T q1t pp vdd vdd sg13_hv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u    ; about 40 pA
XQ1S y gip q1t q1t sg13_hv_pmos w=0.3u l=30u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XQ1B vss gin q1t q1t sg13_hv_pmos w=30u l=1u ng=1 as=10.2p ad=10.2p ps=60.7u pd=60.7u
XQ2T q2t pp vdd vdd sg13_hv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XQ2S y1 gin q2t q2t sg13_hv_pmos w=0.3u l=30u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XQ2B vss gip q2t q2t sg13_hv_pmos w=30u l=1u ng=1 as=10.2p ad=10.2p ps=60.7u pd=60.7u

* INTEGRAL ATTENUATOR
* ka follows ctd at 1/10 around yr, so ctd uses about 0.45 V for most of the integral
* pair's range. Back-to-back diode elements, since ctd swings far from yr.
XK1A k1m k1m ctd ctd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XK1B k1m k1m k1 k1 sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XK2A k2m k2m k1 k1 sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XK2B k2m k2m k2 k2 sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XK3A k3m k3m k2 k2 sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XK3B k3m k3m k3 k3 sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XK4A k4m k4m k3 k3 sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XK4B k4m k4m k4 k4 sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XK5A k5m k5m k4 k4 sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XK5B k5m k5m k5 k5 sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XK6A k6m k6m k5 k5 sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XK6B k6m k6m k6 k6 sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XK7A k7m k7m k6 k6 sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XK7B k7m k7m k7 k7 sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XK8A k8m k8m k7 k7 sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XK8B k8m k8m k8 k8 sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XK9A k9m k9m k8 k8 sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XK9B k9m k9m ka ka sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XK10A k10m k10m ka ka sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XK10B k10m k10m yr yr sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCKT ctd ka cap_cmim w=8.1u l=8.1u    ; 100 fF, above the integral pair's gate
XCKB ka yr cap_cmim w=24.4u l=24.4u    ; 900 fF

* INTEGRAL REFERENCE
* kb is ka's twin, driven from yr alone: the same capacitors and two wells on the node.
* At power-up the pair's tail node rises by about 0.3 V in 30 ms at -20 C and couples
* some 5 mV into ka through the gate, and the twin takes the same kick, so the pair stays
* balanced and a matched part starts with no DM injection.
XKC1A kcm kcm yr yr sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; diode element from yr, as XK10B
XKC1B kcm kcm kb kb sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; first well on kb, as XK9B on ka
XKC2A kdm kdm kb kb sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; second well on kb, as XK10A on ka
XKC2B kdm kdm yr yr sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; back to yr, so kb rests at yr
XCKU kb yr cap_cmim w=8.1u l=8.1u    ; 100 fF, as XCKT, to yr
XCKV kb yr cap_cmim w=24.4u l=24.4u    ; 900 fF, as XCKB

* INJECTOR TAILS
* At 40 dB the feedback capacitance is 9.9 Cf, so every tail grows by the same factor:
* g0 low adds three units and g1 low adds six, and the proportional tail half as much
* again, because narrow tails carry less than their width. Crossover and zero then stay
* near their 60 dB places.
* The pairs' common-mode sink is returned by the common-mode servo. Matched sources
* from pp into the summing nodes were tried and removed: at slow_cold they turn on hard
* while the supply ramps, and the start-up transient stopped with "timestep too small".
XDS0 ds0 g0 vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDS1 ds1 g1 vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDP pt pp vdd vdd sg13_hv_pmos w=0.3u l=30u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; proportional tail, 0.41 pA at 60 dB and tt
XDP0 pt pp ds0 vdd sg13_hv_pmos w=1.35u l=30u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
XDP1 pt pp ds1 vdd sg13_hv_pmos w=2.7u l=30u ng=1 as=0.918p ad=0.918p ps=6.08u pd=6.08u
XDI it pp vdd vdd sg13_hv_pmos w=0.7u l=20u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u    ; integral tail, 0.77 pA at tt, the range
XDI0 it pp ds0 vdd sg13_hv_pmos w=2.1u l=20u ng=1 as=0.714p ad=0.714p ps=4.88u pd=4.88u
XDI1 it pp ds1 vdd sg13_hv_pmos w=4.2u l=20u ng=1 as=1.43p ad=1.43p ps=9.08u pd=9.08u

* PROPORTIONAL AND INTEGRAL PAIRS
* Both pairs share the output mirrors, which sink from the summing nodes. The proportional
* pair reads gpp/gpn and the integral pair ka against kb, with separate tails, so the
* integral pair running near its range does not take the proportional gain with it.
XDPA ja gpp pt pt sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XDPB jb gpn pt pt sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XDIA ja ka it it sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XDIB jb kb it it sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XDAD ja ja vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDAO sumn ja vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDBD jb jb vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDBO sump jb vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* COMMON-MODE LEAKAGE SERVO
* The input gates draw picoamps out of each summing node (DR-1). An error amplifier compares
* the summing-node CM with vcm, and its output ctl feeds both nodes through injector stacks.
* The sense gates are large for offset (about 1 mV sigma), since the servo supplies their
* leakage anyway. Both branches are mirrored to ctl, so it swings close to either rail: at
* fast_hot the wells leak more into the summing nodes than the gates draw, and ctl must sink.
* The mirrors are short, so their low output resistance keeps the DC gain and the servo's
* loop gain low, which limits how much of an input CM the servo answers.
XMT t vbn vss vss sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; tail, about 25 nA
XMSP sa sump t vss sg13_lv_nmos w=8u l=8u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; sense gates, 64 um^2 for offset
XMSN sa sumn t vss sg13_lv_nmos w=8u l=8u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMRP ra vcm t vss sg13_lv_nmos w=8u l=8u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; matched reference side
XMRN ra vcm t vss sg13_lv_nmos w=8u l=8u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMDS sa sa vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; short on purpose, see above
XMDR ra ra vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMOR ctl ra vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMOS sf sa vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNF sf sf vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNO ctl sf vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* INJECTOR STACKS
* Four anti-parallel diode pairs per side, each device in its own well tied to its
* source, so both directions conduct alike. At the settled point ctl sits 0.02 V below
* the summing nodes at the hot corners, where the wells leak most, and at vdd at
* slow_cold, where the low window clamp supplies the rest of the gate current. With the
* summing nodes at 0 V or kicked to 1.2 V, ctl swings to a rail and the stacks conduct
* nanoamps either way at tt and the hot corners, but only picoamps at slow_cold, where
* the window clamps below take over.
* Long and narrow: a small W/L keeps the zero-bias conductance and its 4kTG noise low at
* fast_hot, and a large area keeps the two sides matched, since their mismatch turns the
* servo's answer to an input CM into a DM current.
XJP1F jp1 jp1 ctl ctl sg13_lv_pmos w=2u l=64u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XJP1R ctl ctl jp1 jp1 sg13_lv_pmos w=2u l=64u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XJP2F jp2 jp2 jp1 jp1 sg13_lv_pmos w=2u l=64u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XJP2R jp1 jp1 jp2 jp2 sg13_lv_pmos w=2u l=64u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XJP3F jp3 jp3 jp2 jp2 sg13_lv_pmos w=2u l=64u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XJP3R jp2 jp2 jp3 jp3 sg13_lv_pmos w=2u l=64u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XJP4F sump sump jp3 jp3 sg13_lv_pmos w=2u l=64u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XJP4R jp3 jp3 sump sump sg13_lv_pmos w=2u l=64u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

XJN1F jn1 jn1 ctl ctl sg13_lv_pmos w=2u l=64u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XJN1R ctl ctl jn1 jn1 sg13_lv_pmos w=2u l=64u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XJN2F jn2 jn2 jn1 jn1 sg13_lv_pmos w=2u l=64u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XJN2R jn1 jn1 jn2 jn2 sg13_lv_pmos w=2u l=64u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XJN3F jn3 jn3 jn2 jn2 sg13_lv_pmos w=2u l=64u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XJN3R jn2 jn2 jn3 jn3 sg13_lv_pmos w=2u l=64u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XJN4F sumn sumn jn3 jn3 sg13_lv_pmos w=2u l=64u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XJN4R jn3 jn3 sumn sumn sg13_lv_pmos w=2u l=64u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* WINDOW CLAMPS
* The stacks carry picoamps at slow_cold, so on their own they cannot charge C_T
* from 0 V at power-up, and once the outputs rail the input gates draw more than
* they supply. Two exponential clamps per side take over outside a window around
* VDD/2 and pass femtoamps inside it (under 20 fA at VDD/2 at every corner). Each
* edge comes from a replica, not from a threshold alone.

* low edge, a thick-oxide follower from vdd
* ve is a long thin-oxide diode at a quarter vbp unit: 0.37 V at slow_cold, where the
* followers pass 2 pA at 0.15 V under VDD/2 and a nanoamp at 0.3 V under it.
XKF vgc vbp vdd vdd sg13_lv_pmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; quarter vbp unit
XKR vgc vgc ve vss sg13_hv_nmos w=40u l=0.5u ng=1 as=13.6p ad=13.6p ps=80.7u pd=80.7u    ; wide, for headroom at 1.08 V
XKE ve ve vss vss sg13_lv_nmos w=0.15u l=40u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    ; long and narrow: ve at 0.37 V at slow_cold
XKP vdd vgc sump vss sg13_hv_nmos w=0.3u l=25u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; least thick-oxide width, long: femtoamps at VDD/2
XKN vdd vgc sumn vss sg13_hv_nmos w=0.3u l=25u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; as XKP

* high edge, a thick-oxide diode from each summing node into vsh
* veh sits one PMOS diode under vdd (0.71 V at slow_cold). The clamps' total current
* can never pass the replica's sink.
XHF veh veh vdd vdd sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    ; wide, so veh sits near vdd and the clamp passes less at VDD/2
XHR veh veh vsh vss sg13_hv_nmos w=40u l=0.5u ng=1 as=13.6p ad=13.6p ps=80.7u pd=80.7u    ; wide, for headroom at 1.08 V, as XKR
XHS vsh vbn vss vss sg13_lv_nmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; eighth vbn unit
XHP sump sump vsh vss sg13_hv_nmos w=0.3u l=50u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; least thick-oxide width, 50 um: at most 16 fA at VDD/2
XHN sumn sumn vsh vss sg13_hv_nmos w=0.3u l=50u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; as XHP
.ends
