* GATES
.subckt anosdm_clockgen_inv in out vdd vss wn=0.42 wp=1 l=0.15
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 W={wp} L={l} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMN out in vss vss sky130_fd_pr__nfet_01v8 W={wn} L={l} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends anosdm_clockgen_inv

.subckt anosdm_clockgen_nor a b out vdd vss wn=0.42 wp=2 l=0.15
XMPA mid a vdd vdd sky130_fd_pr__pfet_01v8 W={wp} L={l} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPB out b mid vdd sky130_fd_pr__pfet_01v8 W={wp} L={l} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMNA out a vss vss sky130_fd_pr__nfet_01v8 W={wn} L={l} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNB out b vss vss sky130_fd_pr__nfet_01v8 W={wn} L={l} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends anosdm_clockgen_nor

* Always-on transmission gate that stands in for one inverter delay in the true path
.subckt anosdm_clockgen_pass in out vdd vss wn=0.42 wp=0.42
XMN in vdd out vss sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP in vss out vdd sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends anosdm_clockgen_pass

* One phase: active-high request in, true, delayed and complementary outputs
.subckt anosdm_clockgen_phase req ph phb phd phdb vdd vss
* fall delay of the delayed phase, about 1 ns
XD1 req d1 vdd vss anosdm_clockgen_inv wn=0.42 wp=0.42 l=0.55
XD2 d1 d2 vdd vss anosdm_clockgen_inv wn=0.42 wp=0.42 l=0.55
XD3 d2 d3 vdd vss anosdm_clockgen_inv wn=0.42 wp=0.42 l=0.55
XD4 d3 reqd vdd vss anosdm_clockgen_inv wn=0.42 wp=0.42 l=0.55

* matched NOR stages, so the delayed phase rises with the true one
XNT req vss pn vdd vss anosdm_clockgen_nor wn=1 wp=3
XND req reqd pdn vdd vss anosdm_clockgen_nor wn=1 wp=3

* output drivers, 250 fF each, edges under 1 ns at slow_cold
XPT pn pnp vdd vss anosdm_clockgen_pass wn=1 wp=1
XIT pnp ph vdd vss anosdm_clockgen_inv wn=2 wp=5
XIC pn pnc vdd vss anosdm_clockgen_inv wn=0.7 wp=1.8
XICB pnc phb vdd vss anosdm_clockgen_inv wn=2 wp=5
XPD pdn pdnp vdd vss anosdm_clockgen_pass wn=1 wp=1
XID pdnp phd vdd vss anosdm_clockgen_inv wn=2 wp=5
XIDC pdn pdnc vdd vss anosdm_clockgen_inv wn=0.7 wp=1.8
XIDB pdnc phdb vdd vss anosdm_clockgen_inv wn=2 wp=5
.ends anosdm_clockgen_phase

.subckt anosdm_clockgen vdd vss clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db

* INPUT BUFFER
XB1 clk clkn vdd vss anosdm_clockgen_inv wn=0.42 wp=1
XB2 clkn clkp vdd vss anosdm_clockgen_inv wn=0.42 wp=1

* NON-OVERLAP LATCH
* Each phase is requested only after the other delayed phase has fallen at the output pin.
XN1 clkn ph2d a1 vdd vss anosdm_clockgen_nor wn=0.42 wp=1.5
XN2 clkp ph1d a2 vdd vss anosdm_clockgen_nor wn=0.42 wp=1.5

* gap delay, at least 1 ns at fast_hot
XG1 a1 g1 vdd vss anosdm_clockgen_inv wn=0.42 wp=0.42 l=0.9
XG2 g1 req1 vdd vss anosdm_clockgen_inv wn=0.42 wp=1 l=0.9
XG3 a2 g2 vdd vss anosdm_clockgen_inv wn=0.42 wp=0.42 l=0.9
XG4 g2 req2 vdd vss anosdm_clockgen_inv wn=0.42 wp=1 l=0.9

* PHASE OUTPUTS
XP1 req1 ph1 ph1b ph1d ph1db vdd vss anosdm_clockgen_phase
XP2 req2 ph2 ph2b ph2d ph2db vdd vss anosdm_clockgen_phase

* ESTIMATED WIRE LOADS
* internal feedback runs, about 50 um each at 0.2 fF/um
Cw1 ph1d vss 10f
Cw2 ph2d vss 10f

.ends anosdm_clockgen
