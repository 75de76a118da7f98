* Ideal stand-ins for every block that the transient fits clock: switches, capacitors and amplifiers
* with no path from vdd to the signal. The phases swing to vdd, but every switch turns at a fixed
* 0.9 V, so a ripple on vdd reaches nothing.

.model idealsw sw vt=0.9 vh=0.05 ron=20 roff=1e12
.func high(x) {1/(1 + exp(-(x - 0.9)/0.01))}

* BIAS
.subckt anosdm_bias vdd vss refp refn vcm ib1 ib2 vbn2 vb01 vcl vci
evcm vcm vss value={0.5*(v(refp) + v(refn))}
evci vci vss value={0.5*(v(refp) + v(refn)) + 0.1}
rib1 ib1 vss 1meg
rib2 ib2 vss 1meg
rvbn2 vbn2 vss 1meg
rvb01 vb01 vss 1meg
rvcl vcl vss 1meg
.ends anosdm_bias

* CLOCK GENERATOR
* ph1 while clk is above 1.2 V, ph2 while it is below 0.6 V
.subckt anosdm_clockgen vdd vss clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db
bph1 ph1 vss v={v(vdd)/(1 + exp(-(v(clk) - 1.2)/0.01))}
bph2 ph2 vss v={v(vdd)/(1 + exp((v(clk) - 0.6)/0.01))}
bph1b ph1b vss v={v(vdd) - v(ph1)}
bph2b ph2b vss v={v(vdd) - v(ph2)}
bph1d ph1d vss v={v(ph1)}
bph2d ph2d vss v={v(ph2)}
bph1db ph1db vss v={v(ph1b)}
bph2db ph2db vss v={v(ph2b)}
.ends anosdm_clockgen

* DAC CONTROL
* y1 follows q in ph1 and holds it through ph2
.subckt anosdm_dacctl vdd vss q qb ph1 ph1d ph2d s1p s1pb s1n s1nb s2p s2pb s2n s2nb dout
sy1 q y1 ph1 vss idealsw
cy1 y1 vss 100f
bs1p s1p vss v={v(vdd)*high(v(ph2d))*high(v(y1))}
bs1n s1n vss v={v(vdd)*high(v(ph2d))*(1 - high(v(y1)))}
bs2p s2p vss v={v(vdd)*high(v(ph1d))*high(v(q))}
bs2n s2n vss v={v(vdd)*high(v(ph1d))*(1 - high(v(q)))}
bs1pb s1pb vss v={v(vdd) - v(s1p)}
bs1nb s1nb vss v={v(vdd) - v(s1n)}
bs2pb s2pb vss v={v(vdd) - v(s2p)}
bs2nb s2nb vss v={v(vdd) - v(s2n)}
rdout dout vss 1meg
.ends anosdm_dacctl

* COMPARATOR
.subckt anosdm_comparator vdd vss inp inn clk q qb
rq q vss 1meg
rqb qb vss 1meg
.ends anosdm_comparator

* AMPLIFIERS
* 1 mS into 10 Mohm and 1 pF from each output to vcm, and the integrating capacitors
.subckt anosdm_ota1 vdd vss sump sumn outp outn ph1 ph1b ph2 ph2b vcm ib vbn2 vb01 vcl
gop vcm outp sumn sump 1m
gon vcm outn sump sumn 1m
rop outp vcm 10meg
ron outn vcm 10meg
cop outp vcm 1p
con outn vcm 1p
ci1 sump outp 2.5p
ci2 sumn outn 2.5p
* inner nets that the decks' starting states name
ro1 o1 vss 1meg
ro2 o2 vss 1meg
rg9 g9 vss 1meg
rg10 g10 vss 1meg
rcms cms vss 1meg
.ends anosdm_ota1

.subckt anosdm_ota2 vdd vss sump sumn outp outn ph1 ph1b ph2 ph2b vcm ib vbn2 vb01 vcl
gop vcm outp sumn sump 1m
gon vcm outn sump sumn 1m
rop outp vcm 10meg
ron outn vcm 10meg
cop outp vcm 1p
con outn vcm 1p
ci1 sump outp 400f
ci2 sumn outn 400f
ro1 o1 vss 1meg
ro2 o2 vss 1meg
rg9 g9 vss 1meg
rg10 g10 vss 1meg
rcms cms vss 1meg
.ends anosdm_ota2

* FIRST INTEGRATOR
* Cs1 1 pF, Cg 3.6 fF and Ci1 2.5 pF: a1 = 0.4, g = 1.44e-3
.subckt anosdm_int1 vdd vss inp inn refp refn vcm x2p x2n outp outn ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db
+ s1p s1pb s1n s1nb ib vbn2 vb01 vcl vci
cs1p t1p b1p 1p
cs1n t1n b1n 1p
cgp t1p gbp 3.6f
cgn t1n gbn 3.6f
stop1p t1p vci ph1 vss idealsw
stop1n t1n vci ph1 vss idealsw
stop2p t1p sump ph2 vss idealsw
stop2n t1n sumn ph2 vss idealsw
sinp b1p inp ph1d vss idealsw
sinn b1n inn ph1d vss idealsw
srpp b1p refp s1p vss idealsw
srpn b1p refn s1n vss idealsw
srnn b1n refn s1p vss idealsw
srnp b1n refp s1n vss idealsw
sgrp gbp vcm ph1d vss idealsw
sgrn gbn vcm ph1d vss idealsw
sgxp gbp x2p ph2d vss idealsw
sgxn gbn x2n ph2d vss idealsw
xota vdd vss sump sumn outp outn ph1 ph1b ph2 ph2b vcm ib vbn2 vb01 vcl anosdm_ota1
.ends anosdm_int1

* SECOND INTEGRATOR
* Cs2 250 fF, Cd2 200 fF and Ci2 400 fF: b = 0.625, c = 0.5
.subckt anosdm_int2 vdd vss x1p x1n refp refn vcm outp outn ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db
+ s2p s2pb s2n s2nb ib vbn2 vb01 vcl
cs2p t2p bs2p 250f
cd2p t2p bd2p 200f
cs2n t2n bs2n 250f
cd2n t2n bd2n 200f
stvp t2p vcm ph2 vss idealsw
stsp t2p sump ph1 vss idealsw
stvn t2n vcm ph2 vss idealsw
stsn t2n sumn ph1 vss idealsw
sbxp bs2p x1p ph2d vss idealsw
sbvp bs2p vcm ph1d vss idealsw
sdvp bd2p vcm ph2d vss idealsw
sdpp bd2p refp s2p vss idealsw
sdpn bd2p refn s2n vss idealsw
sbxn bs2n x1n ph2d vss idealsw
sbvn bs2n vcm ph1d vss idealsw
sdvn bd2n vcm ph2d vss idealsw
sdnp bd2n refn s2p vss idealsw
sdnn bd2n refp s2n vss idealsw
xota vdd vss sump sumn outp outn ph2 ph2b ph1 ph1b vcm ib vbn2 vb01 vcl anosdm_ota2
.ends anosdm_int2
