* anosdm_ota1
.subckt anosdm_ota1 vdd vss sump sumn outp outn ph1 ph1b ph2 ph2b vcm ib vbn2 vb01 vcl

* BIAS FROM IB
* ib is 20 uA from the bias block, 1.25 uA/um at L 2 in the input diode, the tail's density
xmbn ib ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* NMOS mirror into the PMOS diode, 20 uA
xmbp pd ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpd pdx pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* the diode's own cascode keeps its drain at the loads' level, so the load ratio holds when cold
xmpdc pd pc pdx vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* PMOS cascode bias, 10 uA into a quarter-width diode sets VSG about 2 Vdsat above the loads
xmbc pc ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpc pc pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* NMOS cascode bias, a replica of the cascode at its length and a higher density, on a regular-threshold
* diode, so the pair keeps its drain headroom at vci
xmpn nc2 pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2 nc2 nc2 nc1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn1 nc1 nc1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cascode-node sink bias: a copy of the PMOS diode and its cascode, 20 uA, so the sinks follow the loads
xmsf nskx pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmsfc nsk pc nskx vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* L 8 at 2.7 uA/um, strongly inverted, and 7.5 um wide, so no narrow-width shift enters the ratio
xmsd nsk nsk vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=8 ad=2.18 as=2.18 pd=15.58 ps=15.58

* FIRST STAGE
* tail 140 uA, ratio 7 to the input diode, L 2 so it keeps 80 mV above Vdsat over vci +-0.1 V
xmt tail ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 m=14 ad=2.32 as=2.32 pd=16.58 ps=16.58
* pair 96 um2 each for 1/f noise, lvt and wide for a low VGS, which leaves the tail its headroom
xm1 a1 sump tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1 m=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm2 a2 sumn tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1 m=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
* cascodes 150 uA each at 1.5 uA/um and L 0.25, gm/ID 21: gm3 3.1 mS puts gm3/(Cc + C_a1) at 2.6
* times the hold-phase crossing
xm3 o1 nc2 a1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.25 m=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm4 o2 nc2 a2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.25 m=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
* sinks take 107 uA, the cascode current above the pair's share plus the CMFB's 25 uA. 0.37 V of
* Vdsat keeps their gm low and leaves them in saturation at fast_hot with the bias 1.5 times up.
xms1 a1 nsk vss vss sky130_fd_pr__nfet_01v8 w=19.55 l=8 m=2 ad=5.67 as=5.67 pd=39.68 ps=39.68
xms2 a2 nsk vss vss sky130_fd_pr__nfet_01v8 w=19.55 l=8 m=2 ad=5.67 as=5.67 pd=39.68 ps=39.68
* loads 150 uA each, the cascode current; the sink width centres the CMFB injection at 20 uA
xm5 p1 pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.19 l=1 m=8 ad=2.085 as=2.085 pd=14.96 ps=14.96
xm6 p2 pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.19 l=1 m=8 ad=2.085 as=2.085 pd=14.96 ps=14.96
xm7 o1 pc p1 vdd sky130_fd_pr__pfet_01v8_lvt w=12.6 l=0.5 m=6 ad=3.654 as=3.654 pd=25.78 ps=25.78
xm8 o2 pc p2 vdd sky130_fd_pr__pfet_01v8_lvt w=12.6 l=0.5 m=6 ad=3.654 as=3.654 pd=25.78 ps=25.78
* 150 fF on each first-stage output damps the pole pair of the loop through Cc, which cuts the noise
* that the summing node sees between 100 and 500 MHz
xcd1 o1 vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcd2 o2 vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

* LEVEL SHIFT
* C_SH 1 pF, five times the second-stage gate, as two units per side for a common-centroid quad. The
* top plate is on the gate side, so the bottom plate's substrate capacitance loads o1 and not g9.
xcsh1a g9 o1 sky130_fd_pr__cap_mim_m3_1 w=15.51 l=15.51
xcsh1b g9 o1 sky130_fd_pr__cap_mim_m3_1 w=15.51 l=15.51
xcsh2a g10 o2 sky130_fd_pr__cap_mim_m3_1 w=15.51 l=15.51
xcsh2b g10 o2 sky130_fd_pr__cap_mim_m3_1 w=15.51 l=15.51
* C_B 400 fF, refreshed to vb01 - vbn2 in ph1 and placed across C_SH in ph2, top plate on the gate side
xcb1 b1b b1t sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcb2 b2b b2t sky130_fd_pr__cap_mim_m3_1 w=14 l=14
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
* 110 uA each at the vbn2 replica density of 2.5 uA/um, L 0.5. Less current slews the largest step
* late at slow_cold and rings after it; more raises the noise near 300 MHz.
xm9 outn g9 vss vss sky130_fd_pr__nfet_01v8 w=11 l=0.5 m=4 ad=3.19 as=3.19 pd=22.58 ps=22.58
xm10 outp g10 vss vss sky130_fd_pr__nfet_01v8 w=11 l=0.5 m=4 ad=3.19 as=3.19 pd=22.58 ps=22.58
* loads 110 uA, ratio 5.5 to the PMOS diode, L 1 for gain
xm11 outn pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=1 m=4 ad=3.19 as=3.19 pd=22.58 ps=22.58
xm12 outp pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=1 m=4 ad=3.19 as=3.19 pd=22.58 ps=22.58

* COMPENSATION AT THE CASCODE NODES
* Cc 2.85 pF from each output to the cascode source of its own path, bottom plate on the output. It sets
* the summing node's noise and a crossing near 45 MHz.
xcc1 a1 outn sky130_fd_pr__cap_mim_m3_1 w=37.5 l=37.5
xcc2 a2 outp sky130_fd_pr__cap_mim_m3_1 w=37.5 l=37.5

* INTEGRATING CAPACITORS
* Ci1 2.5 pF for a1 = Cs1/Ci1 = 0.4, two units per side in a common-centroid quad
xci1a sump outp sky130_fd_pr__cap_mim_m3_1 w=24.56 l=24.56
xci1b sump outp sky130_fd_pr__cap_mim_m3_1 w=24.56 l=24.56
xci2a sumn outn sky130_fd_pr__cap_mim_m3_1 w=24.56 l=24.56
xci2b sumn outn sky130_fd_pr__cap_mim_m3_1 w=24.56 l=24.56

* COMMON-MODE FEEDBACK
* sense capacitors 200 fF and refresh capacitors 100 fF, top plates on the CMFB pair's gate side
xcm1 cms outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcm2 cms outn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcr1 r1b r1t sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcr2 r2b r2t sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xsr1a r1t ph1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr1b r1t ph1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr1c r1b ph1 vcl vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr1d r1b ph1b vcl vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr1e r1t ph2 outp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr1f r1t ph2b outp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr1g r1b ph2 cms vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr1h r1b ph2b cms vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr2a r2t ph1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr2b r2t ph1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr2c r2b ph1 vcl vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr2d r2b ph1b vcl vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr2e r2t ph2 outn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr2f r2t ph2b outn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr2g r2b ph2 cms vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr2h r2b ph2b cms vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* inversion pair on a 100 uA tail: the sense side drains to vss, the vcl side feeds the cascode nodes.
* Below 100 uA the output common mode, kicked by the largest step, recovers too slowly for its settling.
xmct ct pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmcs cd cms ct vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 m=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
* the sense drain sits on a diode near the cascode-node voltage, so both sides see the same VSD
xmcd cd cd vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmcr1 a1 vcl ct vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcr2 a2 vcl ct vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
