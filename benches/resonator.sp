anosdm_int1 resonator step with x2 held, loaded by anosdm_int2

.include analog/anosdm_int1.spice
.include analog/anosdm_int2.spice
.param per={1/5.12e6}

* SUPPLY AND REFERENCES
vsup vsup 0 {vdd}
rsup vsup vs1 0.5
lsup vs1 vdd 1n
cdec vdd 0 2n
vrp vrp 0 1.2
rrp vrp refp 10
crp refp 0 1n
vrn vrn 0 0.4
rrn vrn refn 10
crn refn 0 1n
vclk vclk 0 pulse({vdd} 0 {per/2} 0.5n 0.5n {per/2-0.5n} {per})
rclk vclk clk 50
vq q 0 0
vqb qb 0 {vdd}

* INPUT AT THE DAC LEVEL
* y is held at -1 and the input sits at -1, so only Cg moves x1. x1 starts at -0.8 full scale, where
* b x1 - c y = 0 keeps the second integrator still.
vip vip 0 0.4
rip vip inp 50
vin vin 0 1.2
rin vin inn 50

* CASE A, X2 AT +0.4 V
vxap xap 0 1.0
vxan xan 0 0.6
xbiasa vdd 0 refp refn vcma ib1a ib2a vbn2a vb01a vcla vcia anosdm_bias
xclka vdd 0 clk pa1 pa1b pa1d pa1db pa2 pa2b pa2d pa2db anosdm_clockgen
xdaca vdd 0 q qb pa1 pa1d pa2d sa1p sa1pb sa1n sa1nb sa2p sa2pb sa2n sa2nb douta anosdm_dacctl
cdouta douta 0 20f
xint1a vdd 0 inp inn refp refn vcma xap xan x1ap x1an pa1 pa1b pa1d pa1db pa2 pa2b pa2d pa2db
+ sa1p sa1pb sa1n sa1nb ib1a vbn2a vb01a vcla vcia anosdm_int1
xint2a vdd 0 x1ap x1an refp refn vcma zap zan pa1 pa1b pa1d pa1db pa2 pa2b pa2d pa2db
+ sa2p sa2pb sa2n sa2nb ib2a vbn2a vb01a vcla anosdm_int2
czap zap 0 80f
czan zan 0 80f

* CASE B, X2 AT -0.4 V
vxbp xbp 0 0.6
vxbn xbn 0 1.0
xbiasb vdd 0 refp refn vcmb ib1b ib2b vbn2b vb01b vclb vcib anosdm_bias
xclkb vdd 0 clk pb1 pb1b pb1d pb1db pb2 pb2b pb2d pb2db anosdm_clockgen
xdacb vdd 0 q qb pb1 pb1d pb2d sb1p sb1pb sb1n sb1nb sb2p sb2pb sb2n sb2nb doutb anosdm_dacctl
cdoutb doutb 0 20f
xint1b vdd 0 inp inn refp refn vcmb xbp xbn x1bp x1bn pb1 pb1b pb1d pb1db pb2 pb2b pb2d pb2db
+ sb1p sb1pb sb1n sb1nb ib1b vbn2b vb01b vclb vcib anosdm_int1
xint2b vdd 0 x1bp x1bn refp refn vcmb zbp zbn pb1 pb1b pb1d pb1db pb2 pb2b pb2d pb2db
+ sb2p sb2pb sb2n sb2nb ib2b vbn2b vb01b vclb anosdm_int2
czbp zbp 0 80f
czbn zbn 0 80f

* STARTING STATES
.ic v(x1ap)=0.48 v(x1an)=1.12 v(x1bp)=0.48 v(x1bn)=1.12 v(zap)=0.8 v(zan)=0.8 v(zbp)=0.8 v(zbn)=0.8
+ v(xint1a.sump)=0.9 v(xint1a.sumn)=0.9 v(xint1a.xota.g9)=0.70 v(xint1a.xota.g10)=0.70 v(xint1a.xota.cms)=0.5
+ v(xint1b.sump)=0.9 v(xint1b.sumn)=0.9 v(xint1b.xota.g9)=0.70 v(xint1b.xota.g10)=0.70 v(xint1b.xota.cms)=0.5
+ v(xint2a.sump)=0.8 v(xint2a.sumn)=0.8 v(xint2a.xota.g9)=0.70 v(xint2a.xota.g10)=0.70 v(xint2a.xota.cms)=0.5
+ v(xint2b.sump)=0.8 v(xint2b.sumn)=0.8 v(xint2b.xota.g9)=0.70 v(xint2b.xota.g10)=0.70 v(xint2b.xota.cms)=0.5

* the kit's MIM edge growth at this corner, read back from a dummy resistor
rdw dw 0 {sw_cap_mim_dw*1e12}

.control
set num_threads=1
save v(x1ap) v(x1an) v(x1bp) v(x1bn) v(zap) v(zan) v(zbp) v(zbn) v(pa2) v(vdd)
* g is read from settled states, so a 1 ns step limit gives the same g as 0.2 ns at a third less CPU
tran 0.1n 3.2u 0 1n
let per = 195.3125e-9
let half = 0.5*v(vdd)
let ya = v(x1ap) - v(x1an)
let yb = v(x1bp) - v(x1bn)
let za = v(zap) - v(zan)

* STEP PER CYCLE
* x1 is read at the end of ph2 of cycles 10 and 15, half the difference of the two cases
meas tran t10 when v(pa2)=half fall=11
meas tran t15 when v(pa2)=half fall=16
let r10 = t10 - 0.5n
let r15 = t15 - 0.5n
meas tran ya10 find ya at=$&r10
meas tran ya15 find ya at=$&r15
meas tran yb10 find yb at=$&r10
meas tran yb15 find yb at=$&r15
meas tran za10 find za at=$&r10
meas tran za15 find za at=$&r15
let resonator_step_mv = 1000*((ya15 - ya10) - (yb15 - yb10))/10
let g_measured = -resonator_step_mv/1000/0.4
let x2_drift_mv = 1000*abs(za15 - za10)

* CAPACITORS
* ratios from the kit's MIM equation, (w + dw)(l + dw) at the corner's dw
let dw = @rdw[resistance]/1e6
let cg = (1.18 + dw)^2
let ci1 = (34.8 + dw)^2
let g_schematic = cg/ci1
let g_error_pct = 100*(g_measured/g_schematic - 1)
echo "resonator_step_mv = $&resonator_step_mv"
echo "g_measured = $&g_measured"
echo "g_schematic = $&g_schematic"
echo "g_error_pct = $&g_error_pct"
echo "x2_drift_mv = $&x2_drift_mv"
.endc
.end
