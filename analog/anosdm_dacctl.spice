.subckt anosdm_dacctl vdd vss q qb ph1 ph1d ph2d s1p s1pb s1n s1nb s2p s2pb s2n s2nb dout

* DECISION INPUTS
* q and qb see equal loads, so the comparator latch stays balanced
xiny y qb vdd vss anosdm_dacctl_inv wn=0.5 wp=1 $ y = q
xinyn yn q vdd vss anosdm_dacctl_inv wn=0.5 wp=1
xdout dout yn vdd vss anosdm_dacctl_inv wn=2 wp=4 $ 50 fF in about 0.1 ns at slow_cold (delay table, W 2)

* Y1 LATCH, TRANSPARENT IN PH1
xph1b ph1b ph1 vdd vss anosdm_dacctl_inv wn=0.5 wp=1
xtgin_n yn ph1 store vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtgin_p yn ph1b store vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xy1 y1 store vdd vss anosdm_dacctl_inv wn=0.5 wp=1
xy1n y1n y1 vdd vss anosdm_dacctl_inv wn=0.5 wp=1
* The keeper is long and weak so that the input gate overrides it while ph1 and ph1b cross.
xkeep hold y1 vdd vss anosdm_dacctl_inv wn=0.42 wp=0.42 l=1
xtgfb_n hold ph1b store vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtgfb_p hold ph1 store vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* SELECT DRIVERS
xs1p ph2d y1 s1p s1pb vdd vss anosdm_dacctl_select
xs1n ph2d y1n s1n s1nb vdd vss anosdm_dacctl_select
xs2p ph1d y s2p s2pb vdd vss anosdm_dacctl_select
xs2n ph1d yn s2n s2nb vdd vss anosdm_dacctl_select

.ends anosdm_dacctl

* AND gate with true and complement outputs for 150 fF each
* The complement takes one stage more, so the middle inverter is sized to keep the skew small.
.subckt anosdm_dacctl_select phase data out outb vdd vss
xnand gated phase data vdd vss anosdm_dacctl_nand2 wn=5 wp=8 $ wide PMOS, its rise sets the turn-off delay
xtrue out gated vdd vss anosdm_dacctl_inv wn=6 wp=12 $ 150 fF in about 0.1 ns at slow_cold 1.62 V (delay table, W 4 and 8)
xmid mid gated vdd vss anosdm_dacctl_inv wn=3 wp=6 $ fast middle stage keeps the complement within 0.1 ns
xcomp outb mid vdd vss anosdm_dacctl_inv wn=6 wp=12
.ends anosdm_dacctl_select

.subckt anosdm_dacctl_inv y a vdd vss wn=0.5 wp=1 l=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 W={wn} L={l} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 W={wp} L={l} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends anosdm_dacctl_inv

.subckt anosdm_dacctl_nand2 y a b vdd vss wn=1 wp=1
xna y a mid vss sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb mid b vss vss sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends anosdm_dacctl_nand2
