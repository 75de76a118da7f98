anosdm first integrator input-referred in-band noise, estimated from .noise

* SUPPLY AND BIAS
vsup vsup 0 {vdd}
rsup vsup vdd 1
vcm0 vcm 0 0.8
vcl0 vcl 0 0.5
vci0 vci 0 0.9
iib vdd ib 20u
ibn vdd vbn2 10u
xrep vbn2 vbn2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
cbn vbn2 0 2p
vb0 vb01 0 1.0
vrefp refp 0 dc 1.2 ac 1
vrefn refn 0 0.4
vx2 x2 0 0.8

* INTEGRATING PHASE
* OTA1 held in ph2 with the real ph2 path of each side: top-plate switch, Cs1, Cg and the reference
* switch. The charge that each top plate gives to its summing node is read through vmtp and vmtn.
vph1 ph1 0 0
vph1b ph1b 0 {vdd}
vph2 ph2 0 {vdd}
vph2b ph2b 0 0
xdut vdd 0 sump sumn outp outn ph1 ph1b ph2 ph2b vcm ib vbn2 vb01 vcl anosdm_ota1
cl1 outp 0 300f
cl2 outn 0 300f
xtpn tp ph2 tpq 0 sky130_fd_pr__nfet_01v8_lvt w=25 l=0.15 ad=7.25 as=7.25 pd=50.58 ps=50.58
xtpp tp ph2b tpq vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=0.35 ad=7.25 as=7.25 pd=50.58 ps=50.58
vmtp tpq sump 0
xtp1n tp ph1 vci 0 sky130_fd_pr__nfet_01v8_lvt w=25 l=0.15 ad=7.25 as=7.25 pd=50.58 ps=50.58
xtp1p tp ph1b vci vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=0.35 ad=7.25 as=7.25 pd=50.58 ps=50.58
xcsp tp bp sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcgp tp gp sky130_fd_pr__cap_mim_m3_1 w=1.18 l=1.18
ctp tp 0 20f
xrpn bp vdd refp 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrpp bp 0 refp vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xgpn gp vdd x2 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgpp gp 0 x2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtnn tn ph2 tnq 0 sky130_fd_pr__nfet_01v8_lvt w=25 l=0.15 ad=7.25 as=7.25 pd=50.58 ps=50.58
xtnp tn ph2b tnq vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=0.35 ad=7.25 as=7.25 pd=50.58 ps=50.58
vmtn tnq sumn 0
xtn1n tn ph1 vci 0 sky130_fd_pr__nfet_01v8_lvt w=25 l=0.15 ad=7.25 as=7.25 pd=50.58 ps=50.58
xtn1p tn ph1b vci vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=0.35 ad=7.25 as=7.25 pd=50.58 ps=50.58
xcsn tn bn sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcgn tn gn sky130_fd_pr__cap_mim_m3_1 w=1.18 l=1.18
ctn tn 0 20f
xrnn bn vdd refn 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrnp bn 0 refn vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xgnn gn vdd x2 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgnp gn 0 x2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwsp sump 0 20f
cwsn sumn 0 20f

* DC fixtures, noiseless: the differential output through 1 GH, the summing nodes at vci
efbp fbp 0 value={v(vci) + 0.5*(v(outp)-v(outn))}
lfbp fbp sump 1G
efbn fbn 0 value={v(vci) - 0.5*(v(outp)-v(outn))}
lfbn fbn sumn 1G
.param fs=5.12e6
vshp xdut.o1 shp dc 0
eshp shp shq vb01 vbn2 1
rshp shq xdut.g9 {1/(fs*400f)} noisy=0
vshn xdut.o2 shn dc 0
eshn shn shr vb01 vbn2 1
rshn shr xdut.g10 {1/(fs*400f)} noisy=0
ecmp outp cmp_s vcm vcl 1
rcmp cmp_s xdut.cms {1/(fs*100f)} noisy=0
ecmn outn cmn_s vcm vcl 1
rcmn cmn_s xdut.cms {1/(fs*100f)} noisy=0

* SAMPLING PHASE
* One side in ph1 from an ideal input, so that nothing but the switches sits in the sampling loop.
* The top-plate node is the integrating copy's; the charge left on it is read through vmst.
vsi si 0 dc 0.8 ac 1
xs1 si vdd sb 0 sky130_fd_pr__nfet_01v8_lvt w=25 l=0.15 ad=7.25 as=7.25 pd=50.58 ps=50.58
xs2 si 0 sb vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=0.35 ad=7.25 as=7.25 pd=50.58 ps=50.58
xsr1 sb 0 refp 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsr2 sb vdd refp vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
csb sb 0 20f
xcss st sb sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcgs st gs sky130_fd_pr__cap_mim_m3_1 w=1.18 l=1.18
xgs1 gs vdd vcm 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgs2 gs 0 vcm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
cst st 0 20f
xs5 st 0 vci 0 sky130_fd_pr__nfet_01v8_lvt w=25 l=0.15 ad=7.25 as=7.25 pd=50.58 ps=50.58
xs6 st vdd vci vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=0.35 ad=7.25 as=7.25 pd=50.58 ps=50.58
xs3 st vdd stq 0 sky130_fd_pr__nfet_01v8_lvt w=25 l=0.15 ad=7.25 as=7.25 pd=50.58 ps=50.58
xs4 st 0 stq vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=0.35 ad=7.25 as=7.25 pd=50.58 ps=50.58
vmst stq vci 0

* CHARGE READ-OUT
* Each current into a noiseless capacitor, which the read-out resistor leaves alone above 1 Hz.
fq2p 0 q2 vmtp 1
fq2n q2 0 vmtn 1
cq2 q2 0 1p
rq2 q2 0 1e12 noisy=0
fq1 0 q1 vmst 1
cq1 q1 0 1p
rq1 q1 0 1e12 noisy=0

* TOP-PLATE NODE CAPACITANCE
* a copy of the top-plate node with Cs1 left out, driven at AC with its other ends at AC ground
vct ct 0 dc 0.9 ac 1
xcpn ct ph2 vci 0 sky130_fd_pr__nfet_01v8_lvt w=25 l=0.15 ad=7.25 as=7.25 pd=50.58 ps=50.58
xcpp ct ph2b vci vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=0.35 ad=7.25 as=7.25 pd=50.58 ps=50.58
xc1n ct ph1 vci 0 sky130_fd_pr__nfet_01v8_lvt w=25 l=0.15 ad=7.25 as=7.25 pd=50.58 ps=50.58
xc1p ct ph1b vci vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=0.35 ad=7.25 as=7.25 pd=50.58 ps=50.58
cct ct 0 20f
xccg ct cgb sky130_fd_pr__cap_mim_m3_1 w=1.18 l=1.18
vcgb cgb 0 0.8
xccs cts 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
vcts cts 0 dc 0.9 ac 1

.control
set num_threads=1
op
ac lin 1 1meg 1meg
let ct_ff = -1e15*imag(i(vct))/(2*pi*1e6)
let cs1_ff = -1e15*imag(i(vcts))/(2*pi*1e6)
let charge_ff = 1e15*@cq2[capacitance]
let charge1_ff = 1e15*@cq1[capacitance]
set ct_value = $&ct_ff
set cs1_value = $&cs1_ff
set charge_value = $&charge_ff
set charge1_value = $&charge1_ff

* charge into the summing nodes in ph2: flicker over the SNDR band, white up to 1 THz, far above
* every pole of the switches and the OTA
noise v(q2) vrefp dec 50 470 40k
print noise2.onoise_total
noise v(q2) vrefp dec 20 40k 1t 1
print noise4.onoise_total
print all

* charge left on one top plate in ph1
noise v(q1) vsi dec 20 1 1t
print noise6.onoise_total
let charge_flicker_uv = 1e6*noise2.onoise_total
let charge_white_uv = 1e6*noise4.onoise_total
let sample_side_uv = 1e6*noise6.onoise_total
echo "charge_flicker_uv = $&charge_flicker_uv"
echo "charge_white_uv = $&charge_white_uv"
echo "sample_side_uv = $&sample_side_uv"
echo "ct_ff = $ct_value"
echo "cs1_ff = $cs1_value"
echo "charge_ff = $charge_value"
echo "charge1_ff = $charge1_value"
.endc
.end
