* Noiseless stand-in for anosdm_ota1: a differential gain of 1e5 and Ci1 of 2.5 pF per side
.subckt anosdm_ota1 vdd vss sump sumn outp outn ph1 ph1b ph2 ph2b vcm ib vbn2 vb01 vcl
eop outp vcm sumn sump 5e4
eon outn vcm sump sumn 5e4
ci1 sump outp 2.5p
ci2 sumn outn 2.5p
* the inner nets that the bench's fixtures reach
ro1 o1 vss 1meg noisy=0
ro2 o2 vss 1meg noisy=0
rg9 g9 vss 1meg noisy=0
rg10 g10 vss 1meg noisy=0
rcms cms vss 1meg noisy=0
.ends anosdm_ota1
