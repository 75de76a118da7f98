anosdm whole modulator, DC input, bitstream mean and supply current

.include analog/anosdm_int1.spice
.include analog/anosdm_int2.spice
.include analog/anosdm.spice
.param dcin=0.5
.param per={1/5.12e6}

* SUPPLY
* 1 nH of bond wire and 0.5 ohm, 2 nF of decoupling on the board
vsup vsup 0 {vdd}
rsup vsup vs1 0.5
lsup vs1 vdd 1n
cdec vdd 0 2n

* REFERENCES
vrp vrp 0 1.2
rrp vrp refp 10
crp refp 0 1n
vrn vrn 0 0.4
rrn vrn refn 10
crn refn 0 1n

* INPUT AND CLOCK
* full scale is the 0.8 V differential reference
vip vip 0 {0.8 + 0.4*dcin}
rip vip inp 50
vin vin 0 {0.8 - 0.4*dcin}
rin vin inn 50
vclk vclk 0 pulse({vdd} 0 {per/2} 0.5n 0.5n {per/2-0.5n} {per})
rclk vclk clk 50

xdut vdd 0 inp inn refp refn clk dout anosdm
cdout dout 0 50f

* SWITCHED-CAPACITOR NODES AND LATCHES
* Floating nodes start at the levels their refresh holds, and the quantizer's latch starts in a
* defined state, so the operating point needs no transient fallback.
.ic v(xdut.xint1.sump)=0.9 v(xdut.xint1.sumn)=0.9 v(xdut.xint1.xota.g9)=0.70 v(xdut.xint1.xota.g10)=0.70
+ v(xdut.xint1.xota.o1)=1.0 v(xdut.xint1.xota.o2)=1.0 v(xdut.xint1.xota.cms)=0.5
+ v(xdut.xint2.sump)=0.8 v(xdut.xint2.sumn)=0.8 v(xdut.xint2.xota.g9)=0.70 v(xdut.xint2.xota.g10)=0.70
+ v(xdut.xint2.xota.o1)=1.0 v(xdut.xint2.xota.o2)=1.0 v(xdut.xint2.xota.cms)=0.5
+ v(xdut.q)=0 v(xdut.qb)={vdd}

.control
set num_threads=1
* A DC mean needs no tighter tolerance than the default, and 1e-4 triples the run time. Device bypass
* and 2 ns steps between edges take 40% off the run and leave the mean and the levels as they were.
option reltol=1e-3 bypass=1
save v(dout) i(vsup) v(xdut.vcm) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
+ v(xdut.xint1.sump) v(xdut.xint1.sumn) v(xdut.xint2.sump) v(xdut.xint2.sumn)
tran 0.5n 42.4u 0 2n
meas tran idd_avg avg i(vsup) from=3.125u to=42.1875u
let idd_ma = -1000*idd_avg
echo "idd_ma = $&idd_ma"

* COMMON-MODE LEVELS OVER THE MEASURED WINDOW
let sum1_cm = 0.5*(v(xdut.xint1.sump) + v(xdut.xint1.sumn))
let sum2_cm = 0.5*(v(xdut.xint2.sump) + v(xdut.xint2.sumn))
let x1_cm = 0.5*(v(xdut.x1p) + v(xdut.x1n))
let x2_cm = 0.5*(v(xdut.x2p) + v(xdut.x2n))
let x1_dm = v(xdut.x1p) - v(xdut.x1n)
let x2_dm = v(xdut.x2p) - v(xdut.x2n)
let vcm_node = v(xdut.vcm)
foreach level vcm_node sum1_cm sum2_cm x1_cm x2_cm x1_dm x2_dm
  meas tran {$level}_min min $level from=3.125u to=42.1875u
  meas tran {$level}_max max $level from=3.125u to=42.1875u
end

* WARM-UP
* each common-mode level at the end of ph2 of cycle 16 against cycle 215; a small change shows that the
* slow states (refresh and level-shift capacitors, vcm) have settled before the measured window
let drift_mv = 0
foreach level vcm_node sum1_cm sum2_cm x1_cm x2_cm
  meas tran early find $level at=3.3172u
  meas tran late find $level at=42.1845u
  let change = 1000*abs(late - early)
  if change gt drift_mv
    let drift_mv = change
  end
end
echo "warmup_drift_mv = $&drift_mv"
wrdata dout.txt v(dout)
.endc
.end
