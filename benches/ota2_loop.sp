anosdm_ota2 loop gain and common-mode feedback in the integrating phase

* SUPPLY AND BIAS
vsup vsup 0 {vdd}
rsup vsup vdd 1
vcm0 vcm0 0 0.8
rcm vcm0 vcm 100
cdcm vcm 0 10p
iib1 vdd ib1 10u
iib2 vdd ib2 10u
ibn vdd vbn2 10u
xrep vbn2 vbn2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
cbn vbn2 0 2p
vb0 vb0 0 1.0
rb0 vb0 vb01 1k
cb0 vb01 0 2p
.param fs=5.12e6 per={1/fs}

* LOOP AT AC, PH2 HELD
* The summing nodes and the CMFB sense node are driven through 1 F, which opens each loop at its
* high-impedance node. The return ratio is the capacitive divider that feeds that node.
vh1 h1 0 0
vh1b h1b 0 {vdd}
vh2 h2 0 {vdd}
vh2b h2b 0 0
xac vdd 0 sump sumn outp outn h1 h1b h2 h2b vcm ib1 vbn2 vb01 anosdm_ota2
* comparator input, Cg and wire
cl1 outp 0 80f
cl2 outn 0 80f
vdm dm 0 dc 0 ac 1
ein inn 0 dm 0 -1
cinp dm sump 1
cinn inn sumn 1
efbp fbp 0 value={v(vcm) + 0.5*(v(outp)-v(outn))}
lfbp fbp sump 1G
efbn fbn 0 value={v(vcm) - 0.5*(v(outp)-v(outn))}
lfbn fbn sumn 1G
vshp xac.o1 shp dc 0
eshp shp shq vb01 vbn2 1
rshp shq xac.g9 {1/(fs*51.5f)} noisy=0
vshn xac.o2 shn dc 0
eshn shn shr vb01 vbn2 1
rshn shr xac.g10 {1/(fs*51.5f)} noisy=0
rcmp outp xac.cms {1/(fs*33f)} noisy=0
rcmn outn xac.cms {1/(fs*33f)} noisy=0

* separate copy for the common-mode loop, opened at the sense node
xcm vdd 0 cump cumn coutp coutn h1 h1b h2 h2b vcm ib2 vbn2 vb01 anosdm_ota2
cl3 coutp 0 80f
cl4 coutn 0 80f
ccs1 cump vcm 450f
ccs2 cumn vcm 450f
ecfp cfp 0 value={v(vcm) + 0.5*(v(coutp)-v(coutn))}
lcfp cfp cump 1G
ecfn cfn 0 value={v(vcm) - 0.5*(v(coutp)-v(coutn))}
lcfn cfn cumn 1G
vcshp xcm.o1 cshp dc 0
ecshp cshp cshq vb01 vbn2 1
rcshp cshq xcm.g9 {1/(fs*51.5f)} noisy=0
vcshn xcm.o2 cshn dc 0
ecshn cshn cshr vb01 vbn2 1
rcshn cshr xcm.g10 {1/(fs*51.5f)} noisy=0
vcmt cmtest 0 dc 0 ac 1
rccp coutp xcm.cms {1/(fs*33f)} noisy=0
rccn coutn xcm.cms {1/(fs*33f)} noisy=0
ccmi cmtest xcm.cms 1

* Cs2 and Cd2 stand beside the differential loop's test node
cs2p sump vcm 450f
cs2n sumn vcm 450f

* CLOCKED COPY FOR THE OPERATING POINT AND THE COMMON-MODE STEP
* Cs2 and Cd2 with their top plates switched between vcm and the summing node, bottom plate on vcm
vp1 p1 0 pulse(0 {vdd} 0 0.5n 0.5n {per/2-3n} {per})
vp1b p1b 0 pulse({vdd} 0 0 0.5n 0.5n {per/2-3n} {per})
vp2 p2 0 pulse(0 {vdd} {per/2} 0.5n 0.5n {per/2-3n} {per})
vp2b p2b 0 pulse({vdd} 0 {per/2} 0.5n 0.5n {per/2-3n} {per})
xtr vdd 0 tsump tsumn toutp toutn p1 p1b p2 p2b vcm ib2 vbn2 vb01 anosdm_ota2
ctl1 toutp 0 80f
ctl2 toutn 0 80f
xsw1 tt1 p1 vcm 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsw2 tt1 p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsw3 tt1 p2 tsump 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsw4 tt1 p2b tsump vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsw5 tt2 p1 vcm 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsw6 tt2 p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsw7 tt2 p2 tsumn 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsw8 tt2 p2b tsumn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcs3 tt1 vcm sky130_fd_pr__cap_mim_m3_1 w=14.8 l=14.8
xcs4 tt2 vcm sky130_fd_pr__cap_mim_m3_1 w=14.8 l=14.8
* common-mode kick: 10 uA into both outputs for 4 ns, 30 ns into ph2 of cycle 20
ikp 0 toutp pulse(0 10u {19.5*per+30n} 0.2n 0.2n 4n 1)
ikn 0 toutn pulse(0 10u {19.5*per+30n} 0.2n 0.2n 4n 1)
.ic v(tsump)=0.8 v(tsumn)=0.8 v(xtr.g9)=0.70 v(xtr.g10)=0.70 v(xtr.o1)=1.0 v(xtr.o2)=1.0 v(xtr.cms)=0.8

.control
set num_threads=1
op
let op_ocm = 0.5*(v(outp)+v(outn))
let op_g9 = v(xac.g9)
let op_g10 = v(xac.g10)
let op_o1 = v(xac.o1)
set op_ocm = $&op_ocm
set op_g9 = $&op_g9
set op_g10 = $&op_g10
set op_o1 = $&op_o1

ac dec 20 1k 2g
* differential: beta = Ci2 / (Ci2 + Cs2 + Cd2 + summing-node capacitance), 400 / (400 + 450 + 60)
let beta = 400/910
let tdm = -beta*(v(outp)-v(outn))/(v(sump)-v(sumn))
let tdm_db = db(tdm)
let tdm_ph = 180/pi*cph(tdm)
meas ac ugf_hz when tdm_db=0 fall=1
meas ac ph_ugf find tdm_ph when tdm_db=0 fall=1
* common mode: sense divider (2 Csense + 2 Cr) / (2 Csense + 2 Cr + gate and wire), 214 / 251 fF
let kcm = 214/251
let tcm = -kcm*0.5*(v(coutp)+v(coutn))/v(xcm.cms)
let tcm_db = db(tcm)
let tcm_ph = 180/pi*cph(tcm)
meas ac cm_ugf_hz when tcm_db=0 fall=1
meas ac cm_ph_ugf find tcm_ph when tcm_db=0 fall=1
let pm = 180 + ph_ugf
let cm_pm = 180 + cm_ph_ugf
let ugf_mhz = ugf_hz/1e6
let cm_ugf_mhz = cm_ugf_hz/1e6
echo "phase_margin_deg = $&pm"
echo "ugf_mhz = $&ugf_mhz"
echo "cm_phase_margin_deg = $&cm_pm"
echo "cm_ugf_mhz = $&cm_ugf_mhz"

* the AC copies only need to stay quiet in the transient
alter cinp = 1e-12
alter cinn = 1e-12
alter ccmi = 1e-12
tran 0.2n 4.6875u
let per = 195.3125e-9
let t11 = 19*per - 4e-9
let t12 = 20*per - 4e-9
let tpre = 19.5*per + 29e-9
let tocm = 0.5*(v(toutp)+v(toutn))
* operating point against the clocked circuit at the end of ph2 of cycle 19
meas tran tr_ocm find tocm at=$&t11
meas tran tr_g9 find v(xtr.g9) at=$&t11
meas tran tr_g10 find v(xtr.g10) at=$&t11
meas tran tr_o1 find v(xtr.o1) at=$&t11
let d1 = abs(tr_ocm - $op_ocm)
let d2 = abs(tr_g9 - $op_g9)
let d3 = abs(tr_g10 - $op_g10)
let d4 = abs(tr_o1 - $op_o1)
compose dall values $&d1 $&d2 $&d3 $&d4
let dmax = 1000*vecmax(dall)
echo "op_distance_mv = $&dmax"
* common-mode step: settling of the output common mode back within 1 mV
meas tran ocm_ref find tocm at=$&t12
meas tran ocm_pre find tocm at=$&tpre
let dev = abs(tocm - ocm_pre)
meas tran kick_end when dev=1m fall=last
let cm_settle_ns = (kick_end - tpre - 1e-9)*1e9
let cm_error_mv = 1000*(ocm_ref - 0.8)
echo "cm_settle_ns = $&cm_settle_ns"
echo "cm_error_mv = $&cm_error_mv"
.endc
.end
