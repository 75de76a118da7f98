.subckt anosdm_ota2 vdd vss sump sumn outp outn ph1 ph1b ph2 ph2b vcm ib vbn2 vb01 vcl

* BIAS
xmb0 ib ib vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1 uA/um at 10 uA
xmb1 vbp1 ib vss vss sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmb2 vbp2 ib vss vss sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmpb1 pbx vbp1 vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1 uA/um, PMOS sources copy this
xmpbc vbp1 vbp2 pbx vdd sky130_fd_pr__pfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ its own cascode keeps its drain at the loads' level
xmpb2 pcas vbp1 vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpb3 vbp2 vbp2 pcas vdd sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ high density so the loads keep Vsd
xmpb4 vbc vbp1 vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmnc1 vbc vbc ncas vss sky130_fd_pr__nfet_01v8 W=2 L=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ replica of the cascode at its density
xmnc2 ncas ncas vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sets the cascode node near 0.6 V
xmsf nskx vbp1 vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ a copy of the PMOS diode, so the sinks follow the loads
xmsfc nsk vbp2 nskx vdd sky130_fd_pr__pfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmsd nsk nsk vss vss sky130_fd_pr__nfet_01v8 W=10 L=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 um wide, so no narrow-width shift enters the ratio

* FIRST STAGE
xmt tail ib vss vss sky130_fd_pr__nfet_01v8 W=24 L=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 24 uA = 2 x (10 + 2)
xm1 a1 sump tail vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 0.6 uA/um, gm/ID about 20
xm2 a2 sumn tail vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm3 o1 vbc a1 vss sky130_fd_pr__nfet_01v8 W=20 L=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 27 uA, gm/ID 21: gm3/(Cc + C_a1) at 2.3 times the hold-phase crossing
xm4 o2 vbc a2 vss sky130_fd_pr__nfet_01v8 W=20 L=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
xms1 a1 nsk vss vss sky130_fd_pr__nfet_01v8 W=37.3 L=8 ad=10.8 as=10.8 pd=75.18 ps=75.18 $ the cascodes' current above the pair's share; width centres the CMFB
xms2 a2 nsk vss vss sky130_fd_pr__nfet_01v8 W=37.3 L=8 ad=10.8 as=10.8 pd=75.18 ps=75.18
xm5 p1 vbp1 vdd vdd sky130_fd_pr__pfet_01v8 W=60 L=2 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 27 uA, the cascode current
xm6 p2 vbp1 vdd vdd sky130_fd_pr__pfet_01v8 W=60 L=2 ad=17.4 as=17.4 pd=120.58 ps=120.58
xm7 o1 vbp2 p1 vdd sky130_fd_pr__pfet_01v8 W=30 L=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xm8 o2 vbp2 p2 vdd sky130_fd_pr__pfet_01v8 W=30 L=1 ad=8.7 as=8.7 pd=60.58 ps=60.58

* LEVEL SHIFT
xcsh1 g9 o1 sky130_fd_pr__cap_mim_m3_1 W=12 L=12 $ 290 fF, about 6 x C_G9, top plate on the gate
xcsh2 g10 o2 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
xcb1 cb1b cb1t sky130_fd_pr__cap_mim_m3_1 W=5 L=5 $ top plate on the gate side
xcb2 cb2b cb2t sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xsb1rn cb1t ph1 vb01 vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb1rp cb1t ph1b vb01 vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsb1sn cb1b ph1 vbn2 vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb1sp cb1b ph1b vbn2 vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsb2rn cb2t ph1 vb01 vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb2rp cb2t ph1b vb01 vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsb2sn cb2b ph1 vbn2 vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb2sp cb2b ph1b vbn2 vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsb1on cb1t ph2 o1 vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb1op cb1t ph2b o1 vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsb1gn cb1b ph2 g9 vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb1gp cb1b ph2b g9 vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsb2on cb2t ph2 o2 vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb2op cb2t ph2b o2 vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsb2gn cb2b ph2 g10 vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb2gp cb2b ph2b g10 vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SECOND STAGE
xm9 outn g9 vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 25 uA at 2.5 uA/um, follows vbn2
xm10 outp g10 vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm11 outn vbp1 vdd vdd sky130_fd_pr__pfet_01v8 W=25 L=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ 25 uA
xm12 outp vbp1 vdd vdd sky130_fd_pr__pfet_01v8 W=25 L=1 ad=7.25 as=7.25 pd=50.58 ps=50.58

* INTEGRATING AND COMPENSATION CAPACITORS
* Cc 0.54 pF from each output to the cascode source of its own path, bottom plate on the output
xcip sump outp sky130_fd_pr__cap_mim_m3_1 W=14 L=14 $ Ci2 400 fF
xcin sumn outn sky130_fd_pr__cap_mim_m3_1 W=14 L=14
xccp a2 outp sky130_fd_pr__cap_mim_m3_1 W=16 L=16
xccn a1 outn sky130_fd_pr__cap_mim_m3_1 W=16 L=16

* COMMON-MODE FEEDBACK
xcsp cms outp sky130_fd_pr__cap_mim_m3_1 W=6 L=6 $ 75 fF sense, bottom plate on the output
xcsn cms outn sky130_fd_pr__cap_mim_m3_1 W=6 L=6
xcrp crps crpo sky130_fd_pr__cap_mim_m3_1 W=4 L=4 $ 35 fF refresh, bottom plate on the output and vcm side
xcrn crns crno sky130_fd_pr__cap_mim_m3_1 W=4 L=4
xsrpon crpo ph1 vcm vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrpop crpo ph1b vcm vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrpsn crps ph1 vcl vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrpsp crps ph1b vcl vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrnon crno ph1 vcm vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrnop crno ph1b vcm vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrnsn crns ph1 vcl vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrnsp crns ph1b vcl vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstpon crpo ph2 outp vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstpop crpo ph2b outp vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstpsn crps ph2 cms vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstpsp crps ph2b cms vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstnon crno ph2 outn vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstnop crno ph2b outn vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstnsn crns ph2 cms vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstnsp crns ph2b cms vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmct cmt vbp1 vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 12 uA CMFB tail
xmcs vss cms cmt vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ sense side, half the tail to vss
xmr1 a1 vcl cmt vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ reference halves feed the cascode nodes
xmr2 a2 vcl cmt vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* ESTIMATED WIRE LOADS
cw_o1 o1 vss 3f
cw_o2 o2 vss 3f
cw_g9 g9 vss 3f
cw_g10 g10 vss 3f
cw_outp outp vss 3f
cw_outn outn vss 3f
cw_cms cms vss 3f
cw_sump sump vss 3f
cw_sumn sumn vss 3f
cw_a1 a1 vss 3f
cw_a2 a2 vss 3f
cb_csh1 o1 vss 5.8f $ MIM bottom plates at 2%
cb_csh2 o2 vss 5.8f
cb_cip outp vss 8f
cb_cin outn vss 8f
cb_ccp outp vss 11f
cb_ccn outn vss 11f
cb_cb1 cb1t vss 1f
cb_cb2 cb2t vss 1f
cb_csp outp vss 1.5f
cb_csn outn vss 1.5f
cb_crp crpo vss 0.7f
cb_crn crno vss 0.7f
.ends anosdm_ota2
