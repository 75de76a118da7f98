.subckt anosdm_bias vdd vss refp refn vcm ib1 ib2 vbn2 vb01 vcl vci

* BETA MULTIPLIER CORE
* K = 4, I = 2 (1 - 1/sqrt(K))^2 / (un Cox W/L Rs^2), 5 uA per branch at typical
XM1 n1 vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ Vov 0.2 V at 5 uA
XM2a ncore vbn nsrc vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2b ncore vbn nsrc vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2c ncore vbn nsrc vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2d ncore vbn nsrc vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRs nsrc vss vss sky130_fd_pr__res_high_po_0p35 L=17.3 $ 18 kohm, I Rs = Vov/2, set for 5.0 uA in the bias_supply run

* core cascodes, gates set by the drop across Rn and Rp
* Both drops grow with the core current, which is highest hot with the resistors low. The low-Vt M1c and
* the wide PMOS cascodes keep them small enough that every core cascode stays saturated at 1.62 V.
XM1c vbn vbnc n1 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low Vt gives M1 its Vds from a small drop
XRn vbnc vbn vss sky130_fd_pr__res_high_po_0p35 L=30 $ I Rn = 0.15 V, so vbnc leaves M4c its Vsd
XM2n vbpc vbnc ncore vss sky130_fd_pr__nfet_01v8 W=36 L=3 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ standard Vt splits the headroom under vbpc with M2, long L for gm ro

XRp vbp vbpc vss sky130_fd_pr__res_high_po_0p35 L=36 $ I Rp = 0.18 V, Vsd of M3 above Vdsat
XM3 p3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ Vsg 0.61 V tt, 0.78 V ss cold at 5 uA
XM3c vbp vbpc p3 vdd sky130_fd_pr__pfet_01v8_lvt W=72 L=3 ad=20.88 as=20.88 pd=144.58 ps=144.58 $ W/L 24 for a low Vdsat, so it stays saturated at ff and 105 C
XM4 p4 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4c vbnc vbpc p4 vdd sky130_fd_pr__pfet_01v8_lvt W=72 L=3 ad=20.88 as=20.88 pd=144.58 ps=144.58

* START-UP
* The long pull-up draws about 0.5 uA at typical. Once vbn rises MS2 holds kick low and MS3 is off.
* Without MS3 the core still leaves zero current at fast_hot by leakage, but only after 11 us.
XMS1 kick vss vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS2 kick vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS3 vbp kick vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* IB1 MIRROR, 4 UNITS OF 5 UA
XMA1 a1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMA2 a1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMA3 a1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMA4 a1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMA1c ib1 vbpc a1 vdd sky130_fd_pr__pfet_01v8_lvt W=72 L=3 ad=20.88 as=20.88 pd=144.58 ps=144.58 $ every cascode at the density of M4c
XMA2c ib1 vbpc a1 vdd sky130_fd_pr__pfet_01v8_lvt W=72 L=3 ad=20.88 as=20.88 pd=144.58 ps=144.58
XMA3c ib1 vbpc a1 vdd sky130_fd_pr__pfet_01v8_lvt W=72 L=3 ad=20.88 as=20.88 pd=144.58 ps=144.58
XMA4c ib1 vbpc a1 vdd sky130_fd_pr__pfet_01v8_lvt W=72 L=3 ad=20.88 as=20.88 pd=144.58 ps=144.58

* IB2 MIRROR, 2 UNITS OF 5 UA
XMB1 b1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB2 b1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB1c ib2 vbpc b1 vdd sky130_fd_pr__pfet_01v8_lvt W=72 L=3 ad=20.88 as=20.88 pd=144.58 ps=144.58
XMB2c ib2 vbpc b1 vdd sky130_fd_pr__pfet_01v8_lvt W=72 L=3 ad=20.88 as=20.88 pd=144.58 ps=144.58

* VBN2 REPLICA, 2 UNITS OF 5 UA
XMR1 r1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMR2 r1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMR1c vbn2 vbpc r1 vdd sky130_fd_pr__pfet_01v8_lvt W=72 L=3 ad=20.88 as=20.88 pd=144.58 ps=144.58
XMR2c vbn2 vbpc r1 vdd sky130_fd_pr__pfet_01v8_lvt W=72 L=3 ad=20.88 as=20.88 pd=144.58 ps=144.58
XMRN vbn2 vbn2 vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2.5 uA/um, as the second stages
XCN2 vbn2 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 $ 1.8 pF

* REFERENCE DIVIDER
* Six segments, 400 kohm from refp to refn, 2 uA from the references
XRD1 refp vb01 vss sky130_fd_pr__res_high_po_0p35 L=100
XRD2 vb01 vci_div vss sky130_fd_pr__res_high_po_0p35 L=50
XRD2b vci_div vcm_div vss sky130_fd_pr__res_high_po_0p35 L=50 $ vci 0.9 V, the summing nodes' common mode
XRD3 vcm_div mid vss sky130_fd_pr__res_high_po_0p35 L=100
XRD4 mid vcl vss sky130_fd_pr__res_high_po_0p35 L=50
XRD5 vcl refn vss sky130_fd_pr__res_high_po_0p35 L=50 $ vcl 0.5 V, the level of the CMFB pairs' gates
XCID vci_div vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 $ 1.8 pF, filters the tap against the buffer's kickback
XCMD vcm_div vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 $ 1.8 pF
XCL vcl vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 $ 1.8 pF
XCB vb01 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 $ 1.8 pF

* BUFFER OUTPUT BIAS
* One weak-inversion diode sets the quiescent current of both pull-downs.
XMO1 obp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.6 L=1 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ 0.56 uA at typical
XMO1c vbo vbpc obp vdd sky130_fd_pr__pfet_01v8_lvt W=5.4 L=3 ad=1.57 as=1.57 pd=11.38 ps=11.38
XMO2 vbo vbo vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L of the pull-downs, which it sets by width
XCO vbo vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ 0.2 pF against the pull-downs' gate kicks

* VCI BUFFER
* An NMOS pair with a mirror load drives the PMOS pull-up directly and the NMOS pull-down through
* a capacitor, so either side can deliver several times its quiescent current when Cs1 lands on vci.
* The output capacitance is the dominant pole. Rz sets the first stage's gain low enough to keep its
* pole above the loop's crossing, and Cz blocks Rz at DC, so that the mirror's full gain divides any
* mismatch between the pull-up's density and the mirror's.
XMI0 ci_tail vbn vss vss sky130_fd_pr__nfet_01v8 W=3 L=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 7.8 uA, 1.5 core units
XMI1 ci_diode vci ci_tail vss sky130_fd_pr__nfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion, tail 125 mV or more above Vdsat
XMI2 ci_drive vci_div ci_tail vss sky130_fd_pr__nfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMI3 ci_diode ci_diode vdd vdd sky130_fd_pr__pfet_01v8_lvt W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ L 1 as the pull-up, so both sit at one density
XMI4 ci_drive ci_diode vdd vdd sky130_fd_pr__pfet_01v8_lvt W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRIz ci_drive ci_zero vss sky130_fd_pr__res_high_po_0p35 L=150 $ 150 kohm, first-stage gain near 6 for 60 deg of margin
XCIz ci_zero ci_diode sky130_fd_pr__cap_mim_m3_1 W=25 L=25 $ 1.3 pF, zero near 0.7 MHz
XMIP vci ci_drive vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4.2 L=1 ad=1.22 as=1.22 pd=8.98 ps=8.98 $ 1.4 times the mirror, the density of the pull-down's 5.7 uA
XCIc ci_drive ci_gate sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ 0.2 pF, twelve times the pull-down's gate
XRIb vbo ci_gate vss sky130_fd_pr__res_high_po_0p35 L=1000 $ 1 Mohm, corner near 0.7 MHz
XMIN vci ci_gate vss vss sky130_fd_pr__nfet_01v8 W=7 L=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 5.7 uA quiescent, 21 uA on a Cs1 kick
XCI1 vci vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 $ 1.8 pF each, 7.2 pF in all
XCI2 vci vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCI3 vci vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCI4 vci vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* VCM BUFFER
* The same circuit for two thirds of the charge
XMM0 cm_tail vbn vss vss sky130_fd_pr__nfet_01v8 W=2.4 L=2 ad=0.7 as=0.7 pd=5.38 ps=5.38 $ 6.1 uA, 1.2 core units
XMM1 cm_diode vcm cm_tail vss sky130_fd_pr__nfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tail 50 mV above Vdsat at fast_hot, 85 mV at slow_cold
XMM2 cm_drive vcm_div cm_tail vss sky130_fd_pr__nfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMM3 cm_diode cm_diode vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
XMM4 cm_drive cm_diode vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
XRMz cm_drive cm_zero vss sky130_fd_pr__res_high_po_0p35 L=200 $ 200 kohm
XCMz cm_zero cm_diode sky130_fd_pr__cap_mim_m3_1 W=25 L=25 $ 1.3 pF
XMMP vcm cm_drive vdd vdd sky130_fd_pr__pfet_01v8_lvt W=3.7 L=1 ad=1.07 as=1.07 pd=7.98 ps=7.98 $ 1.48 times the mirror, near the density of the pull-down's 4.7 uA
XCMc cm_drive cm_gate sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ 0.2 pF
XRMb vbo cm_gate vss sky130_fd_pr__res_high_po_0p35 L=1000 $ 1 Mohm
XMMN vcm cm_gate vss vss sky130_fd_pr__nfet_01v8 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 4.7 uA quiescent
XCM1 vcm vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 $ 1.8 pF each, 7.2 pF in all
XCM2 vcm vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCM3 vcm vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCM4 vcm vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* ESTIMATED WIRE LOADS
* Bottom plates of the floating MIMs at 2%, all on quiet or driven nodes. The other MIMs sit on vss.
cbci_diode ci_diode vss 25f
cbci_gate ci_gate vss 4f
cbcm_diode cm_diode vss 25f
cbcm_gate cm_gate vss 4f
* first-stage outputs, 25 um of wire each
cwci_drive ci_drive vss 5f
cwcm_drive cm_drive vss 5f

.ends anosdm_bias
