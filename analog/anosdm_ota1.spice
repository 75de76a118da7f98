* anosdm_ota1
.subckt anosdm_ota1 vdd vss sump sumn outp outn ph1 ph1b ph2 ph2b vcm ib vbn2 vb01

* BIAS FROM IB
* ib is 20 uA from the bias block, 5 uA/um at L 1 in the input diode
xmbn ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* NMOS mirror into the PMOS diode, 20 uA
xmbp pd ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpd pd pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* PMOS cascode bias, 10 uA into a quarter-width diode sets VSG about 2 Vdsat above the loads
xmbc pc ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpc pc pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* NMOS cascode bias, a cascode replica at its own density on a low-threshold diode, about 1.1 V
xmpn nc2 pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2 nc2 nc2 nc1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn1 nc1 nc1 vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* FIRST STAGE
* tail 140 uA, ratio 7 to the input diode
xmt tail ib vss vss sky130_fd_pr__nfet_01v8 w=28 l=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
* pair area from the 1/f budget at 105 C, 48 um2 each, lvt for tail headroom at slow_cold
xm1 a1 sump tail vss sky130_fd_pr__nfet_01v8_lvt w=48 l=1 ad=13.9 as=13.9 pd=96.6 ps=96.6
xm2 a2 sumn tail vss sky130_fd_pr__nfet_01v8_lvt w=48 l=1 ad=13.9 as=13.9 pd=96.6 ps=96.6
xm3 o1 nc2 a1 vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6
xm4 o2 nc2 a2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6
* loads 60 uA each, ratio 3 to the PMOS diode
xm5 p1 pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.6 ps=48.6
xm6 p2 pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.6 ps=48.6
xm7 o1 pc p1 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.6 ps=48.6
xm8 o2 pc p2 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.6 ps=48.6

* LEVEL SHIFT
* C_SH 1 pF, five times the second-stage gate
xcsh1 o1 g9 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcsh2 o2 g10 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* C_B 400 fF, refreshed to vb01 - vbn2 in ph1 and placed across C_SH in ph2
xcb1 b1t b1b sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcb2 b2t b2b sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xsb1a b1t ph1 vb01 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb1b b1t ph1b vb01 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb1c b1b ph1 vbn2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb1d b1b ph1b vbn2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb1e b1t ph2 o1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb1f b1t ph2b o1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb1g b1b ph2 g9 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb1h b1b ph2b g9 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb2a b2t ph1 vb01 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb2b b2t ph1b vb01 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb2c b2b ph1 vbn2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb2d b2b ph1b vbn2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb2e b2t ph2 o2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb2f b2t ph2b o2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb2g b2b ph2 g10 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb2h b2b ph2b g10 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SECOND STAGE
* 150 uA each at the vbn2 replica density of 2.5 uA/um, L 0.5
xm9 outn g9 vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6
xm10 outp g10 vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6
* loads 150 uA, ratio 7.5 to the PMOS diode, L 1 for gain
xm11 outn pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.6 ps=120.6
xm12 outp pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.6 ps=120.6

* COMPENSATION AT THE CASCODE NODES
xcc1 outn a1 sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xcc2 outp a2 sky130_fd_pr__cap_mim_m3_1 w=27 l=27

* INTEGRATING CAPACITORS
* Ci1 2.5 pF for a1 = Cs1/Ci1 = 0.4
xci1 sump outp sky130_fd_pr__cap_mim_m3_1 w=34.8 l=34.8
xci2 sumn outn sky130_fd_pr__cap_mim_m3_1 w=34.8 l=34.8

* COMMON-MODE FEEDBACK
* sense capacitors 200 fF and refresh capacitors 100 fF
xcm1 outp cms sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcm2 outn cms sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcr1 r1t r1b sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcr2 r2t r2b sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xsr1a r1t ph1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr1b r1t ph1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr1c r1b ph1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr1d r1b ph1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr1e r1t ph2 outp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr1f r1t ph2b outp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr1g r1b ph2 cms vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr1h r1b ph2b cms vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr2a r2t ph1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr2b r2t ph1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr2c r2b ph1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr2d r2b ph1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr2e r2t ph2 outn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr2f r2t ph2b outn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr2g r2b ph2 cms vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr2h r2b ph2b cms vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* inversion pair: the sense side drains to vss, the vcm side feeds the cascode nodes
xmct ct pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
xmcs cd cms ct vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.6 ps=64.6
* the sense drain sits on a diode near the cascode-node voltage, so both sides see the same VSD
xmcd cd cd vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6
xmcr1 a1 vcm ct vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.6 ps=32.6
xmcr2 a2 vcm ct vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.6 ps=32.6

* ESTIMATED WIRE LOADS
cw1 o1 vss 5f
cw2 o2 vss 5f
cw3 g9 vss 3f
cw4 g10 vss 3f
cw5 outp vss 10f
cw6 outn vss 10f
cw7 sump vss 10f
cw8 sumn vss 10f
* MIM bottom plates at 2%
cbp1 g9 vss 20f
cbp2 g10 vss 20f
cbp3 a1 vss 30f
cbp4 a2 vss 30f
cbp5 outp vss 50f
cbp6 outn vss 50f
.ends
