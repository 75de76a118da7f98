anosdm_int1 settling loaded by anosdm_int2, and the resonator step

.include analog/anosdm_int1.spice
.include analog/anosdm_int2.spice
.param per={1/5.12e6}

* SUPPLY, REFERENCES AND BIAS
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
xbias vdd 0 refp refn vcm ib1 ib2 vbn2 vb01 anosdm_bias
xbias2 vdd 0 refp refn vcma ib1a ib2a vbn2a vb01a anosdm_bias
xbias3 vdd 0 refp refn vcmb ib1b ib2b vbn2b vb01b anosdm_bias
vclk vclk 0 pulse({vdd} 0 {per/2} 0.5n 0.5n {per/2-0.5n} {per})
rclk vclk clk 50

* LARGEST STEP
* The input sits at the DAC level (-1) for four cycles and steps to +0.5 in ph1 of cycle 4,
* so ph2 of cycle 4 integrates a1 (0.5 + 1) 0.8 V = 0.48 V differential.
vip vip 0 pwl(0 0.4 {4*per+5n} 0.4 {4*per+6n} 1.0)
rip vip inp 50
vin vin 0 pwl(0 1.2 {4*per+5n} 1.2 {4*per+6n} 0.6)
rin vin inn 50
xclk vdd 0 clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db anosdm_clockgen
vq q 0 0
vqb qb 0 {vdd}
xdac vdd 0 q qb ph1 ph1d ph2d s1p s1pb s1n s1nb s2p s2pb s2n s2nb dout anosdm_dacctl
cdout dout 0 20f
xint1 vdd 0 inp inn refp refn vcm vcm vcm x1p x1n ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db
+ s1p s1pb s1n s1nb ib1 vbn2 vb01 anosdm_int1
xint2 vdd 0 x1p x1n refp refn vcm x2p x2n ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db
+ s2p s2pb s2n s2nb ib2 vbn2 vb01 anosdm_int2
cx2p x2p 0 80f
cx2n x2n 0 80f

* RESONATOR CASES
* x2 held at +0.4 V and -0.4 V differential, input at the DAC level, so only Cg moves x1
vra rap 0 0.4
rra rap rinp 50
vrb ran 0 1.2
rrb ran rinn 50
vxa xap 0 1.0
vxb xan 0 0.6
vxc xbp 0 0.6
vxd xbn 0 1.0
xclka vdd 0 clk pa1 pa1b pa1d pa1db pa2 pa2b pa2d pa2db anosdm_clockgen
xdaca vdd 0 q qb pa1 pa1d pa2d sa1p sa1pb sa1n sa1nb sa2p sa2pb sa2n sa2nb douta anosdm_dacctl
cdouta douta 0 20f
xinta vdd 0 rinp rinn refp refn vcma xap xan ya1p ya1n pa1 pa1b pa1d pa1db pa2 pa2b pa2d pa2db
+ sa1p sa1pb sa1n sa1nb ib1a vbn2a vb01a anosdm_int1
xinta2 vdd 0 ya1p ya1n refp refn vcma za2p za2n pa1 pa1b pa1d pa1db pa2 pa2b pa2d pa2db
+ sa2p sa2pb sa2n sa2nb ib2a vbn2a vb01a anosdm_int2
xclkb vdd 0 clk pb1 pb1b pb1d pb1db pb2 pb2b pb2d pb2db anosdm_clockgen
xdacb vdd 0 q qb pb1 pb1d pb2d sb1p sb1pb sb1n sb1nb sb2p sb2pb sb2n sb2nb doutb anosdm_dacctl
cdoutb doutb 0 20f
xintb vdd 0 rinp rinn refp refn vcmb xbp xbn yb1p yb1n pb1 pb1b pb1d pb1db pb2 pb2b pb2d pb2db
+ sb1p sb1pb sb1n sb1nb ib1b vbn2b vb01b anosdm_int1
xintb2 vdd 0 yb1p yb1n refp refn vcmb zb2p zb2n pb1 pb1b pb1d pb1db pb2 pb2b pb2d pb2db
+ sb2p sb2pb sb2n sb2nb ib2b vbn2b vb01b anosdm_int2

* SWITCHED-CAPACITOR NODES
* Floating nodes start at the levels their refresh holds; the loops settle the rest in the first cycles.
.ic v(xint1.sump)=0.8 v(xint1.sumn)=0.8 v(xint1.xota.g9)=0.70 v(xint1.xota.g10)=0.70 v(xint1.xota.o1)=1.0 v(xint1.xota.o2)=1.0 v(xint1.xota.cms)=0.8
+ v(xint2.sump)=0.8 v(xint2.sumn)=0.8 v(xint2.xota.g9)=0.70 v(xint2.xota.g10)=0.70 v(xint2.xota.o1)=1.0 v(xint2.xota.o2)=1.0 v(xint2.xota.cms)=0.8
+ v(xinta.sump)=0.8 v(xinta.sumn)=0.8 v(xinta.xota.g9)=0.70 v(xinta.xota.g10)=0.70 v(xinta.xota.o1)=1.0 v(xinta.xota.o2)=1.0 v(xinta.xota.cms)=0.8
+ v(xinta2.sump)=0.8 v(xinta2.sumn)=0.8 v(xinta2.xota.g9)=0.70 v(xinta2.xota.g10)=0.70 v(xinta2.xota.o1)=1.0 v(xinta2.xota.o2)=1.0 v(xinta2.xota.cms)=0.8
+ v(xintb.sump)=0.8 v(xintb.sumn)=0.8 v(xintb.xota.g9)=0.70 v(xintb.xota.g10)=0.70 v(xintb.xota.o1)=1.0 v(xintb.xota.o2)=1.0 v(xintb.xota.cms)=0.8
+ v(xintb2.sump)=0.8 v(xintb2.sumn)=0.8 v(xintb2.xota.g9)=0.70 v(xintb2.xota.g10)=0.70 v(xintb2.xota.o1)=1.0 v(xintb2.xota.o2)=1.0 v(xintb2.xota.cms)=0.8

.control
set num_threads=1
tran 0.1n 3.2u 0 0.2n
let x1 = v(x1p) - v(x1n)
let half = 0.5*v(vdd)
meas tran t_on when v(ph2)=half rise=5
meas tran t_off when v(ph2)=half fall=5
let t_start = t_on - 1n
let t_end = t_off - 0.5n
meas tran x_start find x1 at=$&t_start
meas tran x_end find x1 at=$&t_end
let step = x_end - x_start
let tol = 5e-4*abs(step)
let err = abs(x1 - x_end)
meas tran t_settle when err=$&tol fall=last from=$&t_on to=$&t_end
let settle_ns = (t_settle - t_on)*1e9
let step_mv = 1000*step
echo "settle_ns = $&settle_ns"
echo "step_mv = $&step_mv"

* resonator: mean step of x1 per cycle over cycles 10 to 15, half the difference of the two cases
let ya = v(ya1p) - v(ya1n)
let yb = v(yb1p) - v(yb1n)
let t6 = 10*195.3125e-9 + 40n
let t11 = 15*195.3125e-9 + 40n
meas tran ya6 find ya at=$&t6
meas tran ya11 find ya at=$&t11
meas tran yb6 find yb at=$&t6
meas tran yb11 find yb at=$&t11
let resonator_step_mv = 1000*((ya11 - ya6) - (yb11 - yb6))/10
let g_measured = -resonator_step_mv/1000/0.4
* the kit's MIM grows by 0.15 um in each dimension
let g_schematic = (1.33*1.33)/(34.95*34.95)
echo "resonator_step_mv = $&resonator_step_mv"
echo "g_measured = $&g_measured"
echo "g_schematic = $&g_schematic"
.endc
.end
