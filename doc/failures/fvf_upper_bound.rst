NMOS FVF input window at fast_hot
=================================

The first OTA draft used the plain FVF: an NMOS input device on VDD/2 with an
NMOS shunt from X to vss, its gate on the input device's drain. One-device
``.op`` runs of ``sg13_lv_nmos`` at 150 nA gave VGS of 0.20 V (tt), 0.28 V
(slow_cold) and 0.11 V (fast_hot). At fast_hot X then sits near 0.56 V while
the shunt gate, which is also the input device's drain, needs only about
0.15 V. The input device has a negative VDS and the stage does not work. This
is the upper bound of DR-5, and with the kit's low NMOS threshold it fails by
about 0.4 V, far more than moderate inversion of the shunt can recover.

Fix: the FVF is folded. The shunt is a PMOS from vdd to X and the input
device's drain current comes from a PMOS source, so the drain node sits near
VDD minus one PMOS VSG. The input device keeps 0.17 V of VDS at slow_cold and
0.4 V at fast_hot (run not recorded), and the lower bound (VGS of the input
plus the VDSAT of the NMOS sink at X) is unchanged. The ``headroom`` bench
covers both bounds.
