anosdm clock generator: phases, gaps and supply current

.param vdd=1.8
.param tper=195.3125n

* SUPPLY AND CLOCK
Vsup vsrc 0 {vdd}
Rsup vsrc vsl 1
Lsup vsl vdd 1n
Vss vss 0 0
Vclk clk_src 0 PULSE(0 {vdd} 20n 0.5n 0.5n {tper/2-0.5n} {tper})
Rclk clk_src clk 50

xdut vdd vss clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db anosdm_clockgen

* SWITCH GATE AND WIRE LOADS
C1 ph1 vss 250f
C2 ph1b vss 250f
C3 ph1d vss 250f
C4 ph1db vss 250f
C5 ph2 vss 250f
C6 ph2b vss 250f
C7 ph2d vss 250f
C8 ph2db vss 250f

.tran 10p 800n 0 20p

.control
set num_threads=1
run
let vh = v(vdd)[0] / 2
let vlo = v(vdd)[0] * 0.1
let vhi = v(vdd)[0] * 0.9
set vh = $&vh
set vlo = $&vlo
set vhi = $&vhi

* third period, clk rises at 20 ns + 2 tper
let t0 = 20n + 2 * 195.3125n
set t0 = $&t0
let t1 = 20n + 2.5 * 195.3125n
set t1 = $&t1

* ph2 ends and ph1 starts after the rising clk edge at t0
meas tran t_ph2_fall when v(ph2)=$vh fall=1 td=$t0
meas tran t_ph2b_rise when v(ph2b)=$vh rise=1 td=$t0
meas tran t_ph2d_fall when v(ph2d)=$vh fall=1 td=$t0
meas tran t_ph2db_rise when v(ph2db)=$vh rise=1 td=$t0
meas tran t_ph1_rise when v(ph1)=$vh rise=1 td=$t0
meas tran t_ph1b_fall when v(ph1b)=$vh fall=1 td=$t0
meas tran t_ph1d_rise when v(ph1d)=$vh rise=1 td=$t0
meas tran t_ph1db_fall when v(ph1db)=$vh fall=1 td=$t0

* ph1 ends and ph2 starts after the falling clk edge at t1
meas tran t_ph1_fall when v(ph1)=$vh fall=1 td=$t1
meas tran t_ph1b_rise when v(ph1b)=$vh rise=1 td=$t1
meas tran t_ph1d_fall when v(ph1d)=$vh fall=1 td=$t1
meas tran t_ph1db_rise when v(ph1db)=$vh rise=1 td=$t1
meas tran t_ph2_rise when v(ph2)=$vh rise=1 td=$t1
meas tran t_ph2b_fall when v(ph2b)=$vh fall=1 td=$t1
meas tran t_ph2d_rise when v(ph2d)=$vh rise=1 td=$t1
meas tran t_ph2db_fall when v(ph2db)=$vh fall=1 td=$t1

* edge times of the slowest outputs
meas tran ph1_rise_time trig v(ph1) val=$vlo rise=1 td=$t0 targ v(ph1) val=$vhi rise=1 td=$t0
meas tran ph1_fall_time trig v(ph1) val=$vhi fall=1 td=$t1 targ v(ph1) val=$vlo fall=1 td=$t1
meas tran ph1b_rise_time trig v(ph1b) val=$vlo rise=1 td=$t1 targ v(ph1b) val=$vhi rise=1 td=$t1
meas tran ph1b_fall_time trig v(ph1b) val=$vhi fall=1 td=$t0 targ v(ph1b) val=$vlo fall=1 td=$t0
meas tran ph1d_fall_time trig v(ph1d) val=$vhi fall=1 td=$t1 targ v(ph1d) val=$vlo fall=1 td=$t1
meas tran ph1db_rise_time trig v(ph1db) val=$vlo rise=1 td=$t1 targ v(ph1db) val=$vhi rise=1 td=$t1

* average supply current over three periods
let tavg0 = 20n + 1 * 195.3125n
let tavg1 = 20n + 4 * 195.3125n
set tavg0 = $&tavg0
set tavg1 = $&tavg1
meas tran iavg avg i(vsup) from=$tavg0 to=$tavg1

let nonoverlap12_ns = (t_ph2_rise - t_ph1d_fall) * 1e9
let nonoverlap21_ns = (t_ph1_rise - t_ph2d_fall) * 1e9
let delay1 = t_ph1d_fall - t_ph1_fall
let delay2 = t_ph2d_fall - t_ph2_fall
let delay_ns = (delay1 + delay2) * 0.5e9
let delay_min_ns = 1e9 * (delay1 lt delay2 ? delay1 : delay2)
let skew = vector(8)
let skew[0] = abs(t_ph1_rise - t_ph1b_fall)
let skew[1] = abs(t_ph1_fall - t_ph1b_rise)
let skew[2] = abs(t_ph1d_rise - t_ph1db_fall)
let skew[3] = abs(t_ph1d_fall - t_ph1db_rise)
let skew[4] = abs(t_ph2_rise - t_ph2b_fall)
let skew[5] = abs(t_ph2_fall - t_ph2b_rise)
let skew[6] = abs(t_ph2d_rise - t_ph2db_fall)
let skew[7] = abs(t_ph2d_fall - t_ph2db_rise)
let skew_ns = vecmax(skew) * 1e9
let rise_align_ns = abs(t_ph1d_rise - t_ph1_rise) * 1e9
let edges = vector(6)
let edges[0] = ph1_rise_time
let edges[1] = ph1_fall_time
let edges[2] = ph1b_rise_time
let edges[3] = ph1b_fall_time
let edges[4] = ph1d_fall_time
let edges[5] = ph1db_rise_time
let edge_ns = vecmax(edges) * 1e9
let idd_ua = -iavg * 1e6
echo "nonoverlap12_ns = $&nonoverlap12_ns"
echo "nonoverlap21_ns = $&nonoverlap21_ns"
echo "delay_ns = $&delay_ns"
echo "delay_min_ns = $&delay_min_ns"
echo "skew_ns = $&skew_ns"
echo "rise_align_ns = $&rise_align_ns"
echo "edge_ns = $&edge_ns"
echo "idd_ua = $&idd_ua"
.endc
.end
