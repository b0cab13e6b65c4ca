.subckt ota ip in op on vcmfb vbn vbnc vbp vdd vss

* FOLDED FVF INPUT STAGE
* Inputs sit at VDD/2, so the NMOS input device leaves X only 0.3 V above vss at slow_cold.
* The PMOS shunt folds the loop, which keeps 0.15 V or more of VDS on the input device
* at slow_cold and 0.4 V at fast_hot (DR-5).
XMINP dp ip xp vss sg13_lv_nmos w=40u l=5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u      ; 200 um^2 for flicker, weak inversion at 493 nA
XMINN dn in xn vss sg13_lv_nmos w=40u l=5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
XMIBP dp vps vdd vdd sg13_lv_pmos w=12u l=60u ng=8 as=2.73p ad=2.28p ps=18.64u pd=15.04u  ; Ib, eight reference fingers, gm/ID near 8
XMIBN dn vps vdd vdd sg13_lv_pmos w=12u l=60u ng=8 as=2.73p ad=2.28p ps=18.64u pd=15.04u
XMSHP xp dp vdd vdd sg13_lv_pmos w=4u l=20u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u      ; shunt, carries I2 - Ib
XMSHN xn dn vdd vdd sg13_lv_pmos w=4u l=20u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMI2P xp vns vss vss sg13_lv_nmos w=7u l=40u ng=7 as=1.48p ad=1.48p ps=10.96u pd=10.96u   ; I2, fourteen reference units, 0.7 uA
XMI2N xn vns vss vss sg13_lv_nmos w=7u l=40u ng=7 as=1.48p ad=1.48p ps=10.96u pd=10.96u

* R_X sets Gm1 near 1/R_X, so GBW = 1/(2 pi R_X Cc) with the 1:2 mirror below (DR-4)
XRX1 xp xm vss rppd w=0.5u l=60u    ; 30 kOhm, half of R_X
XRX2 xm xn vss rppd w=0.5u l=60u

* LOW-NOISE REFERENCES
* The current sources run in strong inversion with large area, since flicker noise of
* the 1u/4u units would dominate at 1 kHz. Reference noise is common mode and cancels.
XMPR vps vps vdd vdd sg13_lv_pmos w=1.5u l=60u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMPRF vps vbn vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; one vbn unit
XMNR vns vns vss vss sg13_lv_nmos w=0.5u l=40u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNRF vns vbp vdd vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; one vbp unit

* FIRST-STAGE OUTPUT
XMMRP ap dp vdd vdd sg13_lv_pmos w=2u l=20u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; half a shunt, signal mirror
XMMRN an dn vdd vdd sg13_lv_pmos w=2u l=20u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMLDP ap cmx vdd vdd sg13_lv_pmos w=3u l=12u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u      ; CM load, M6 copies its VSG, long for flicker
XMLDN an cmx vdd vdd sg13_lv_pmos w=3u l=12u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMSCP ap vbnc skp vss sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u   ; cascode, NMOS ro is a few volts only
XMSCN an vbnc skn vss sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMSKP skp vns vss vss sg13_lv_nmos w=2.5u l=40u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u  ; five reference units, mirror plus load
XMSKN skn vns vss vss sg13_lv_nmos w=2.5u l=40u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u

* LOCAL CMFB THROUGH MR1 AND MR2
* Eight series elements per side, about 250 MOhm in all. One element alone would saturate
* on the tens of picoamps that the MLD gates leak into cmx at fast_hot.
XMR10 ap vbmr mr11 vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMR11 mr11 vbmr mr12 vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMR12 mr12 vbmr mr13 vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMR13 mr13 vbmr mr14 vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMR14 mr14 vbmr mr15 vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMR15 mr15 vbmr mr16 vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMR16 mr16 vbmr mr17 vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMR17 mr17 vbmr cmx vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMR20 an vbmr mr21 vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMR21 mr21 vbmr mr22 vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMR22 mr22 vbmr mr23 vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMR23 mr23 vbmr mr24 vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMR24 mr24 vbmr mr25 vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMR25 mr25 vbmr mr26 vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMR26 mr26 vbmr mr27 vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMR27 mr27 vbmr cmx vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Above the local loop's bandwidth the CM of ap and an would float, and Cc would couple the
* output CM into it, putting a second pole near 10 kHz in the output CMFB loop.
XCMP ap cmx cap_cmim w=8.1u l=8.1u    ; 0.1 pF across each MR string
XCMN an cmx cap_cmim w=8.1u l=8.1u

* Keepers: if ap and an fall far below cmx, MR turns off and the loop would latch with
* MSK's cascode in triode. A diode-connected element then pulls cmx down after them.
XMKP ap ap cmx vdd sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMKN an an cmx vdd sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* MR REPLICA BIAS
* rs copies the CM level of ap and an, so each MR element sees the replica's gate drive at zero current.
XMRL rs rs vdd vdd sg13_lv_pmos w=1.2u l=12u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u      ; MLD current density
XMRR vbmr vbmr rs vdd sg13_lv_pmos w=7.5u l=10u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u    ; 50 times the W/L of one element
XMRS vbmr vbn vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         ; one vbn unit

* SECOND STAGE
XM6P on ap vdd vdd sg13_lv_pmos w=6u l=8u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u       ; three MLD, about 0.4 uA
XM6N op an vdd vdd sg13_lv_pmos w=6u l=8u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XM5P on vcmfb vss vss sg13_lv_nmos w=4u l=16u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    ; output CM control, long L for ro
XM5N op vcmfb vss vss sg13_lv_nmos w=4u l=16u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Miller capacitors, bottom plate on the low-impedance output
XCCP ap on cap_cmim w=18.2u l=18.2u    ; 0.5 pF
XCCN an op cap_cmim w=18.2u l=18.2u
.ends
