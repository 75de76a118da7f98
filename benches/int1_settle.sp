anosdm_int1 settling loaded by anosdm_int2, and the coefficients a1, b and c

.include analog/anosdm_int1.spice
.include analog/anosdm_int2.spice
.param per={1/5.12e6}

* DECISION
* y is held at -1 in every case. Each case has its own supply, references and clock, as one
* integrator has in the modulator, so no case loads another's references.
vq q 0 0
vqb qb 0 {vdd}

* CASE A, STEP OF 1.5 FULL SCALE
* x1 starts at -0.8 full scale, where b x1 - c y = 0 holds x2 still, and the input
* sits at the DAC level, so nothing moves until the input steps to +0.5 in ph1 of cycle 6.
vsupa vsupa 0 {vdd}
rsupa vsupa vs1a 0.5
lsupa vs1a vdda 1n
cdeca vdda 0 2n
vrpa vrpa 0 1.2
rrpa vrpa refpa 10
crpa refpa 0 1n
vrna vrna 0 0.4
rrna vrna refna 10
crna refna 0 1n
vclka vclka 0 pulse({vdd} 0 {per/2} 0.5n 0.5n {per/2-0.5n} {per})
rclka vclka clka 50
vipa vipa 0 pwl(0 0.4 {6*per+5n} 0.4 {6*per+6n} 1.0)
ripa vipa inpa 50
vina vina 0 pwl(0 1.2 {6*per+5n} 1.2 {6*per+6n} 0.6)
rina vina inna 50
xbiasa vdda 0 refpa refna vcma ib1a ib2a vbn2a vb01a vcla vcia anosdm_bias
xclka vdda 0 clka pa1 pa1b pa1d pa1db pa2 pa2b pa2d pa2db anosdm_clockgen
xdaca vdda 0 q qb pa1 pa1d pa2d sa1p sa1pb sa1n sa1nb sa2p sa2pb sa2n sa2nb douta anosdm_dacctl
cdouta douta 0 20f
xint1a vdda 0 inpa inna refpa refna vcma x2ap x2an x1ap x1an pa1 pa1b pa1d pa1db pa2 pa2b pa2d pa2db
+ sa1p sa1pb sa1n sa1nb ib1a vbn2a vb01a vcla vcia anosdm_int1
xint2a vdda 0 x1ap x1an refpa refna vcma x2ap x2an pa1 pa1b pa1d pa1db pa2 pa2b pa2d pa2db
+ sa2p sa2pb sa2n sa2nb ib2a vbn2a vb01a vcla anosdm_int2
cx2ap x2ap 0 80f
cx2an x2an 0 80f

* CASE B, DAC STEP OF THE SECOND INTEGRATOR
* x1 starts at zero with the input at the DAC level, so x2 moves by c only; it is read over cycle 2,
* after the first cycle has started the clocks
vsupb vsupb 0 {vdd}
rsupb vsupb vs1b 0.5
lsupb vs1b vddb 1n
cdecb vddb 0 2n
vrpb vrpb 0 1.2
rrpb vrpb refpb 10
crpb refpb 0 1n
vrnb vrnb 0 0.4
rrnb vrnb refnb 10
crnb refnb 0 1n
vclkb vclkb 0 pulse({vdd} 0 {per/2} 0.5n 0.5n {per/2-0.5n} {per})
rclkb vclkb clkb 50
vipb vipb 0 0.4
ripb vipb inpb 50
vinb vinb 0 1.2
rinb vinb innb 50
xbiasb vddb 0 refpb refnb vcmb ib1b ib2b vbn2b vb01b vclb vcib anosdm_bias
xclkb vddb 0 clkb pb1 pb1b pb1d pb1db pb2 pb2b pb2d pb2db anosdm_clockgen
xdacb vddb 0 q qb pb1 pb1d pb2d sb1p sb1pb sb1n sb1nb sb2p sb2pb sb2n sb2nb doutb anosdm_dacctl
cdoutb doutb 0 20f
xint1b vddb 0 inpb innb refpb refnb vcmb x2bp x2bn x1bp x1bn pb1 pb1b pb1d pb1db pb2 pb2b pb2d pb2db
+ sb1p sb1pb sb1n sb1nb ib1b vbn2b vb01b vclb vcib anosdm_int1
xint2b vddb 0 x1bp x1bn refpb refnb vcmb x2bp x2bn pb1 pb1b pb1d pb1db pb2 pb2b pb2d pb2db
+ sb2p sb2pb sb2n sb2nb ib2b vbn2b vb01b vclb anosdm_int2
cx2bp x2bp 0 80f
cx2bn x2bn 0 80f

* CASE C, LARGEST SWING
* x1 starts at +0.26 V and the input steps to +1 against y = -1, so x1 ends near +0.45 V per side
vsupc vsupc 0 {vdd}
rsupc vsupc vs1c 0.5
lsupc vs1c vddc 1n
cdecc vddc 0 2n
vrpc vrpc 0 1.2
rrpc vrpc refpc 10
crpc refpc 0 1n
vrnc vrnc 0 0.4
rrnc vrnc refnc 10
crnc refnc 0 1n
vclkc vclkc 0 pulse({vdd} 0 {per/2} 0.5n 0.5n {per/2-0.5n} {per})
rclkc vclkc clkc 50
vipc vipc 0 pwl(0 0.4 {6*per+5n} 0.4 {6*per+6n} 1.2)
ripc vipc inpc 50
vinc vinc 0 pwl(0 1.2 {6*per+5n} 1.2 {6*per+6n} 0.4)
rinc vinc innc 50
xbiasc vddc 0 refpc refnc vcmc ib1c ib2c vbn2c vb01c vclc vcic anosdm_bias
xclkc vddc 0 clkc pc1 pc1b pc1d pc1db pc2 pc2b pc2d pc2db anosdm_clockgen
xdacc vddc 0 q qb pc1 pc1d pc2d sc1p sc1pb sc1n sc1nb sc2p sc2pb sc2n sc2nb doutc anosdm_dacctl
cdoutc doutc 0 20f
xint1c vddc 0 inpc innc refpc refnc vcmc x2cp x2cn x1cp x1cn pc1 pc1b pc1d pc1db pc2 pc2b pc2d pc2db
+ sc1p sc1pb sc1n sc1nb ib1c vbn2c vb01c vclc vcic anosdm_int1
xint2c vddc 0 x1cp x1cn refpc refnc vcmc x2cp x2cn pc1 pc1b pc1d pc1db pc2 pc2b pc2d pc2db
+ sc2p sc2pb sc2n sc2nb ib2c vbn2c vb01c vclc anosdm_int2
cx2cp x2cp 0 80f
cx2cn x2cn 0 80f

* STARTING STATES
* Outputs and floating nodes start where the loops hold them; x2 of case B starts at -0.4 V.
.ic v(x1ap)=0.48 v(x1an)=1.12 v(x2ap)=0.8 v(x2an)=0.8
+ v(x1bp)=0.8 v(x1bn)=0.8 v(x2bp)=0.6 v(x2bn)=1.0
+ v(x1cp)=0.93 v(x1cn)=0.67 v(x2cp)=0.8 v(x2cn)=0.8
+ v(xint1a.sump)=0.9 v(xint1a.sumn)=0.9 v(xint1a.xota.g9)=0.70 v(xint1a.xota.g10)=0.70 v(xint1a.xota.cms)=0.5
+ v(xint1b.sump)=0.9 v(xint1b.sumn)=0.9 v(xint1b.xota.g9)=0.70 v(xint1b.xota.g10)=0.70 v(xint1b.xota.cms)=0.5
+ v(xint1c.sump)=0.9 v(xint1c.sumn)=0.9 v(xint1c.xota.g9)=0.70 v(xint1c.xota.g10)=0.70 v(xint1c.xota.cms)=0.5
+ v(xint2a.sump)=0.8 v(xint2a.sumn)=0.8 v(xint2a.xota.g9)=0.70 v(xint2a.xota.g10)=0.70 v(xint2a.xota.cms)=0.5
+ v(xint2b.sump)=0.8 v(xint2b.sumn)=0.8 v(xint2b.xota.g9)=0.70 v(xint2b.xota.g10)=0.70 v(xint2b.xota.cms)=0.5
+ v(xint2c.sump)=0.8 v(xint2c.sumn)=0.8 v(xint2c.xota.g9)=0.70 v(xint2c.xota.g10)=0.70 v(xint2c.xota.cms)=0.5

* the kit's MIM edge growth at this corner, read back from a dummy resistor
rdw dw 0 {sw_cap_mim_dw*1e12}

.control
set num_threads=1
save v(x1ap) v(x1an) v(x2ap) v(x2an) v(x1bp) v(x1bn) v(x2bp) v(x2bn) v(x1cp) v(x1cn) v(pa2) v(vdda)
tran 0.1n 1.6u 0 0.2n
let per = 195.3125e-9
let half = 0.5*v(vdda)
let x1a = v(x1ap) - v(x1an)
let x2a = v(x2ap) - v(x2an)
let x2b = v(x2bp) - v(x2bn)
let x1c = v(x1cp) - v(x1cn)

* PHASE EDGES OF THE STEP CYCLE
meas tran t_on when v(pa2)=half rise=7
meas tran t_off when v(pa2)=half fall=7
let t_start = t_on - 1n
let t_end = t_off - 0.5n
let t_rest = t_start - per

* STEADY START
* x1 must not move over the cycle before the step by more than the settling tolerance
meas tran xa_rest find x1a at=$&t_rest
meas tran xa_start find x1a at=$&t_start
meas tran xa_end find x1a at=$&t_end
let step = xa_end - xa_start
let tol = 5e-4*abs(step)
let x1_rest_drift_mv = 1000*abs(xa_start - xa_rest)
let rest_ok = x1_rest_drift_mv lt 1000*tol ? 1 : 0

* SETTLING
let err = abs(x1a - xa_end)
meas tran t_settle when err=$&tol fall=last from=$&t_on to=$&t_end
let settle_ns = (t_settle - t_on)*1e9
let step_mv = 1000*step

* COEFFICIENTS
* ratios from the kit's MIM equation, (w + dw)(l + dw) at the corner's dw
let dw = @rdw[resistance]/1e6
let cs1 = (22 + dw)^2
let ci1 = (34.8 + dw)^2
let cs2 = (11.1 + dw)^2
let cd2 = (9.9 + dw)^2
let ci2 = (14 + dw)^2
let a1_schematic = cs1/ci1
let b_schematic = cs2/ci2
let c_schematic = cd2/ci2
let a1_measured = step/1.2
* x2 integrates in ph1, so it is read just before ph2 rises, one cycle before and after the step
let t_x2_before = t_start - per
let t_x2_after = t_start + per
meas tran x2a_before find x2a at=$&t_x2_before
meas tran x2a_start find x2a at=$&t_start
meas tran x2a_after find x2a at=$&t_x2_after
let b_measured = ((x2a_after - x2a_start) - (x2a_start - x2a_before))/step
let t_x2b0 = 1.5*per - 2n
let t_x2b1 = t_x2b0 + per
meas tran x2b0 find x2b at=$&t_x2b0
meas tran x2b1 find x2b at=$&t_x2b1
let c_measured = (x2b1 - x2b0)/0.8
let a1_error_pct = 100*(a1_measured/a1_schematic - 1)
let b_error_pct = 100*(b_measured/b_schematic - 1)
let c_error_pct = 100*(c_measured/c_schematic - 1)

* LARGEST SWING
meas tran xc_start find x1c at=$&t_start
meas tran xc_end find x1c at=$&t_end
let step_c = xc_end - xc_start
let tol_c = 5e-4*abs(step_c)
let err_c = abs(x1c - xc_end)
meas tran t_settle_c when err_c=$&tol_c fall=last from=$&t_on to=$&t_end
let settle_swing_ns = (t_settle_c - t_on)*1e9
let swing_end_mv = 1000*xc_end
let a1_swing_error_pct = 100*(step_c/1.6/a1_schematic - 1)

echo "settle_ns = $&settle_ns"
echo "step_mv = $&step_mv"
echo "x1_rest_drift_mv = $&x1_rest_drift_mv"
echo "rest_ok = $&rest_ok"
echo "a1_measured = $&a1_measured"
echo "a1_schematic = $&a1_schematic"
echo "a1_error_pct = $&a1_error_pct"
echo "b_measured = $&b_measured"
echo "b_schematic = $&b_schematic"
echo "b_error_pct = $&b_error_pct"
echo "c_measured = $&c_measured"
echo "c_schematic = $&c_schematic"
echo "c_error_pct = $&c_error_pct"
echo "settle_swing_ns = $&settle_swing_ns"
echo "swing_end_mv = $&swing_end_mv"
echo "a1_swing_error_pct = $&a1_swing_error_pct"
wrdata settle.txt x1a x2a x2b x1c v(pa2)
.endc
.end
