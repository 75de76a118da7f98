comparator decision time, sign alternating each cycle

* SUPPLY
vsup vsupply 0 {vdd}
rsup vsupply vdd_l 10
lsup vdd_l vdd 2n
cdecouple vdd 0 10p
vgnd vss 0 0

* CLOCK, 5.12 MHZ, HIGH 95 NS
vclk sclk 0 pulse(0 {vdd} 20n 0.5n 0.5n 95n 195.3125n)
rclk sclk clk 50

* INPUTS
* cycles 0-5 at 1 mV, 6-9 at 100 uV, 10-11 at full scale (+-0.45 V per side); each change falls 50 ns before the rising clock
vinp sinp 0 pwl(0n 0.8005 165.3125n 0.8005 166.3125n 0.7995 360.625n 0.7995 361.625n 0.8005 555.9375n 0.8005 556.9375n 0.7995
+ 751.25n 0.7995 752.25n 0.8005 946.5625n 0.8005 947.5625n 0.7995 1141.875n 0.7995 1142.875n 0.80005 1337.1875n 0.80005 1338.1875n 0.79995
+ 1532.5n 0.79995 1533.5n 0.80005 1727.8125n 0.80005 1728.8125n 0.79995 1923.125n 0.79995 1924.125n 1.25 2118.4375n 1.25 2119.4375n 0.35)
vinn sinn 0 pwl(0n 0.7995 165.3125n 0.7995 166.3125n 0.8005 360.625n 0.8005 361.625n 0.7995 555.9375n 0.7995 556.9375n 0.8005
+ 751.25n 0.8005 752.25n 0.7995 946.5625n 0.7995 947.5625n 0.8005 1141.875n 0.8005 1142.875n 0.79995 1337.1875n 0.79995 1338.1875n 0.80005
+ 1532.5n 0.80005 1533.5n 0.79995 1727.8125n 0.79995 1728.8125n 0.80005 1923.125n 0.80005 1924.125n 0.35 2118.4375n 0.35 2119.4375n 1.25)
* OTA2 output seen by the comparator
rinp sinp inp 1k
cinp inp 0 50f
rinn sinn inn 1k
cinn inn 0 50f

* DEVICE UNDER TEST
xdut vdd vss inp inn clk q qb anosdm_comparator
cq q 0 20f
cqb qb 0 20f

* start from the opposite of the first decision, so q toggles every cycle
.ic v(q)=0 v(qb)={vdd}

.control
set num_threads=1
save v(q) v(qb) v(clk) v(inp) v(inn) v(sinp) v(sinn) v(vsupply) i(vsup)
tran 0.02n 2380n 0 0.1n

let half = v(vsupply)[0] / 2
let period = 195.3125e-9
let first = 20e-9
let errp = abs(v(inp) - v(sinp))
let errn = abs(v(inn) - v(sinn))

let k = 0
let wrong_decisions = 0
let decide_ns = 0
let decide_100uv_ns = 0
let decide_fullscale_ns = 0
let kickback_mv = 0
while k < 12
  let rise = first + k * period
  let sample = rise + 90e-9
  let lead = rise - 5e-9
  let stop = rise + 140e-9

  * decision against the sign of this cycle
  meas tran qlevel find v(q) at=$&sample
  meas tran qblevel find v(qb) at=$&sample
  let expected = 1 - (k % 2)
  let seen = 0
  if qlevel > qblevel
    let seen = 1
  end
  if abs(qlevel - qblevel) < half
    let seen = 2
  end
  if seen ne expected
    let wrong_decisions = wrong_decisions + 1
  end

  * decision time from the clock crossing
  let tclk = 1
  let tq = 1
  let tqb = 1
  meas tran tclk when v(clk)=$&half rise=1 td=$&lead
  meas tran tq when v(q)=$&half cross=1 td=$&rise
  meas tran tqb when v(qb)=$&half cross=1 td=$&rise
  let decide = 1e9 * (max(tq, tqb) - tclk)
  if k < 6
    let decide_ns = max(decide_ns, decide)
  else
    if k < 10
      let decide_100uv_ns = max(decide_100uv_ns, decide)
    else
      let decide_fullscale_ns = max(decide_fullscale_ns, decide)
    end
  end

  * kickback at the inputs, input steps excluded
  meas tran kickp max errp from=$&lead to=$&stop
  meas tran kickn max errn from=$&lead to=$&stop
  let kickback_mv = max(kickback_mv, 1e3 * max(kickp, kickn))
  let k = k + 1
end

meas tran isupply avg i(vsup) from=20n to=2363.75n
let idd_ua = -1e6 * isupply

echo "decide_ns = $&decide_ns"
echo "decide_100uv_ns = $&decide_100uv_ns"
echo "decide_fullscale_ns = $&decide_fullscale_ns"
echo "wrong_decisions = $&wrong_decisions"
echo "kickback_mv = $&kickback_mv"
echo "idd_ua = $&idd_ua"
.endc
