* Ideal stand-ins for the kit's devices in the noise bench: switches of 100 ohm with thermal noise,
* a noiseless bias device and MIM capacitors of 2 fF/um2. ngspice's own switch element stays open
* in .noise, so a gate-controlled conductance in series with a resistor stands in for each switch.

.subckt sky130_fd_pr__nfet_01v8_lvt d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
bon d mid i=v(d,mid)*(v(g) > 0.9 ? 1e3 : 1e-15)
r1 mid s 100
.ends

.subckt sky130_fd_pr__pfet_01v8_lvt d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
bon d mid i=v(d,mid)*(v(g) < 0.9 ? 1e3 : 1e-15)
r1 mid s 100
.ends

.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
r1 d s 10k noisy=0
.ends

.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1
c1 c0 c1 {2e-15*w*l}
.ends
