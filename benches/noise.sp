anosdm first integrator input-referred in-band noise, estimated from .noise

* INTEGRATING PHASE
* OTA1 with Cs1 from the summing nodes to the input, the summing-node wiring and the next stage.
* Below the loop's bandwidth the gain from the input to x1 is Cs1/Ci1 = a1.
vsup vsup 0 {vdd}
rsup vsup vdd 1
vcm0 vcm0 0 0.8
rcm vcm0 vcm 100
cdcm vcm 0 10p
iib vdd ib 20u
ibn vdd vbn2 10u
xrep vbn2 vbn2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
cbn vbn2 0 2p
vb0 vb0 0 1.0
rb0 vb0 vb01 1k
cb0 vb01 0 2p
vph1 ph1 0 0
vph1b ph1b 0 {vdd}
vph2 ph2 0 {vdd}
vph2b ph2b 0 0
xdut vdd 0 sump sumn outp outn ph1 ph1b ph2 ph2b vcm ib vbn2 vb01 anosdm_ota1
cl1 outp 0 300f
cl2 outn 0 300f

* DC feedback, noiseless of the differential output through 1 GH, input common mode at vcm
efbp fbp 0 value={v(vcm) + 0.5*(v(outp)-v(outn))}
lfbp fbp sump 1G
efbn fbn 0 value={v(vcm) - 0.5*(v(outp)-v(outn))}
lfbn fbn sumn 1G
.param fs=5.12e6
vshp xdut.o1 shp dc 0
eshp shp shq vb01 vbn2 1
rshp shq xdut.g9 {1/(fs*400f)} noisy=0
vshn xdut.o2 shn dc 0
eshn shn shr vb01 vbn2 1
rshn shr xdut.g10 {1/(fs*400f)} noisy=0
rcmp outp xdut.cms {1/(fs*100f)} noisy=0
rcmn outn xdut.cms {1/(fs*100f)} noisy=0

vin in 0 dc 0.8 ac 1
ein inn 0 value={1.6 - v(in)}
xcsp sump in sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcsn sumn inn sky130_fd_pr__cap_mim_m3_1 w=22 l=22
cpp sump 0 200f
cpn sumn 0 200f

* SAMPLING PHASE
* Cs1 through its input and top-plate switches, 50 ohm source, noiseless
vsi si 0 dc 0.8 ac 1
rsi si sin 50 noisy=0
xs1 sin vdd sb 0 sky130_fd_pr__nfet_01v8_lvt w=25 l=0.15 ad=7.25 as=7.25 pd=50.58 ps=50.58
xs2 sin 0 sb vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=0.35 ad=7.25 as=7.25 pd=50.58 ps=50.58
xcss st sb sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xs3 st vdd vcm 0 sky130_fd_pr__nfet_01v8_lvt w=25 l=0.15 ad=7.25 as=7.25 pd=50.58 ps=50.58
xs4 st 0 vcm vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=0.35 ad=7.25 as=7.25 pd=50.58 ps=50.58

.control
set num_threads=1
* 1/f of the OTA referred to the input, over the band of the SNDR measurement
noise v(outp,outn) vin dec 50 470 40k
* white part at the summing nodes over the loop's bandwidth; Cs1 stores it at the end of ph2
noise v(sump,sumn) vin dec 20 100k 1g
* sampled kT/C of one side
noise v(st,sb) vsi dec 20 1 10g
* per side to differential doubles the sampled power; folding puts it in the Nyquist band,
* 1/OSR of which is in band; summing-node noise moves (Cs1 + 0.6 pF) of charge for every Cs1 of input
let sample2 = noise6.onoise_total^2
let white2 = noise4.onoise_total^2*2.56
let flicker2 = noise2.inoise_total^2
let inband_uvrms = 1e6*sqrt((2*sample2 + white2)/64 + flicker2)
let ktc_uv = 1e6*sqrt(2*sample2/64)
let thermal_uv = 1e6*sqrt(white2/64)
let flicker_uv = 1e6*sqrt(flicker2)
echo "inband_uvrms = $&inband_uvrms"
echo "ktc_uvrms = $&ktc_uv"
echo "ota_thermal_uvrms = $&thermal_uv"
echo "flicker_uvrms = $&flicker_uv"
.endc
.end
