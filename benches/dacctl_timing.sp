dac control logic and select timing

* SUPPLY
vsup vsupply 0 {vdd}
rsup vsupply vdd_l 10
lsup vdd_l vdd 2n
cdecouple vdd 0 10p
vgnd vss 0 0

* PHASES, 5.12 MHZ
* ph1 rises at 10 ns and falls at 105 ns, ph1d falls 1 ns later, ph2 and ph2d rise 1.5 ns after that,
* ph2d falls 1.5 ns before the next ph1 (times are edge starts, edges 0.5 ns)
vph1 sph1 0 pulse(0 {vdd} 10n 0.5n 0.5n 94.5n 195.3125n)
vph1d sph1d 0 pulse(0 {vdd} 10n 0.5n 0.5n 95.5n 195.3125n)
vph2d sph2d 0 pulse(0 {vdd} 107.5n 0.5n 0.5n 95.8125n 195.3125n)
rph1 sph1 ph1 50
rph1d sph1d ph1d 50
rph2d sph2d ph2d 50

* DECISIONS
* q before the first cycle is 0, then 1 1 0 1 0 0 0 1 1 0, each 3 ns after ph2 rises
vq sq 0 pwl(0 0 110.5n 0 111n {vdd} 305.8125n {vdd} 306.3125n {vdd} 501.125n {vdd} 501.625n 0 696.4375n 0 696.9375n {vdd}
+ 891.75n {vdd} 892.25n 0 1087.0625n 0 1087.5625n 0 1282.375n 0 1282.875n 0 1477.6875n 0 1478.1875n {vdd}
+ 1673n {vdd} 1673.5n {vdd} 1868.3125n {vdd} 1868.8125n 0)
vqb sqb 0 pwl(0 {vdd} 110.5n {vdd} 111n 0 305.8125n 0 306.3125n 0 501.125n 0 501.625n {vdd} 696.4375n {vdd} 696.9375n 0
+ 891.75n 0 892.25n {vdd} 1087.0625n {vdd} 1087.5625n {vdd} 1282.375n {vdd} 1282.875n {vdd} 1477.6875n {vdd} 1478.1875n 0
+ 1673n 0 1673.5n 0 1868.3125n 0 1868.8125n {vdd})
rq sq q 50
rqb sqb qb 50

* DEVICE UNDER TEST
xdut vdd vss q qb ph1 ph1d ph2d s1p s1pb s1n s1nb s2p s2pb s2n s2nb dout anosdm_dacctl
* transmission-gate gates and wire
cs1p s1p 0 150f
cs1pb s1pb 0 150f
cs1n s1n 0 150f
cs1nb s1nb 0 150f
cs2p s2p 0 150f
cs2pb s2pb 0 150f
cs2n s2n 0 150f
cs2nb s2nb 0 150f
cdout dout 0 50f

* y1 latch starts opaque, holding the value of the initial q
.ic v(xdut.store)={vdd}

.control
set num_threads=1
save v(ph1d) v(ph2d) v(s1p) v(s1pb) v(s1n) v(s1nb) v(s2p) v(s2pb) v(s2n) v(s2nb) v(dout) v(vsupply) i(vsup)
tran 0.02n 1975n 0 0.1n

let half = v(vsupply)[0] / 2
let period = 195.3125e-9
compose bits values 0 1 1 0 1 0 0 0 1 1 0

let logic_errors = 0
let select_delay_ns = 0
let skew_ns = 0
let k = 0
while k < 10
  let prev = bits[k]
  let now = bits[k + 1]

  * LOGIC AT MID PH1, MID PH2 AND IN BOTH GAPS
  * a gap sample falls 1.15 ns after the delayed phase crossed half supply, where every select must be off
  let stage = 0
  while stage < 4
    let e_s1p = 0
    let e_s1n = 0
    let e_s2p = 0
    let e_s2n = 0
    let e_dout = -1
    if stage = 0
      let ts = 57.5e-9 + k * period
      let e_s2p = prev
      let e_s2n = 1 - prev
      let e_dout = prev
    end
    if stage = 1
      let ts = 107.4e-9 + k * period
    end
    if stage = 2
      let ts = 155e-9 + k * period
      let e_s1p = prev
      let e_s1n = 1 - prev
      let e_dout = now
    end
    if stage = 3
      let ts = 205.2e-9 + k * period
    end
    let e_s1pb = 1 - e_s1p
    let e_s1nb = 1 - e_s1n
    let e_s2pb = 1 - e_s2p
    let e_s2nb = 1 - e_s2n
    if ts < 1970e-9
      foreach name s1p s1pb s1n s1nb s2p s2pb s2n s2nb dout
        let expected = e_$name
        if expected > -1
          meas tran level find v($name) at=$&ts
          let seen = 0
          if level > half
            let seen = 1
          end
          if seen ne expected
            let logic_errors = logic_errors + 1
          end
        end
      end
    end
    let stage = stage + 1
  end

  * DELAY AND SKEW AT EVERY EDGE OF PH1D AND PH2D
  let edge = 0
  while edge < 4
    if edge < 2
      set phase = ph1d
      if prev > 0.5
        set active = s2p
        set activeb = s2pb
      else
        set active = s2n
        set activeb = s2nb
      end
    else
      set phase = ph2d
      if prev > 0.5
        set active = s1p
        set activeb = s1pb
      else
        set active = s1n
        set activeb = s1nb
      end
    end
    if edge = 0
      let start = 10e-9 + k * period
    end
    if edge = 1
      let start = 106e-9 + k * period
    end
    if edge = 2
      let start = 107.5e-9 + k * period
    end
    if edge = 3
      let start = 203.8125e-9 + k * period
    end
    let lead = start - 0.5e-9
    let tphase = 1
    let ttrue = 1
    let tcomp = 1
    if edge = 0 or edge = 2
      meas tran tphase when v($phase)=$&half rise=1 td=$&lead
      meas tran ttrue when v($active)=$&half rise=1 td=$&lead
      meas tran tcomp when v($activeb)=$&half fall=1 td=$&lead
    else
      meas tran tphase when v($phase)=$&half fall=1 td=$&lead
      meas tran ttrue when v($active)=$&half fall=1 td=$&lead
      meas tran tcomp when v($activeb)=$&half rise=1 td=$&lead
    end
    let select_delay_ns = max(select_delay_ns, 1e9 * (max(ttrue, tcomp) - tphase))
    let skew_ns = max(skew_ns, 1e9 * abs(ttrue - tcomp))
    let edge = edge + 1
  end
  let k = k + 1
end

meas tran isupply avg i(vsup) from=10n to=1963.125n
let idd_ua = -1e6 * isupply

echo "logic_errors = $&logic_errors"
echo "select_delay_ns = $&select_delay_ns"
echo "skew_ns = $&skew_ns"
echo "idd_ua = $&idd_ua"
.endc
