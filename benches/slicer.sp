StrongARM slicer at 625 MHz: sensitivity, clock to q, kickback and current

.param vcm=1.35

* supplies, the slicer on its own source for its current
vdd vdd 0 {vdd}
vdut vdd_dut 0 {vdd}

* clock: 625 MHz source into a two-stage inverter driver, about 60 ps edges at the slicer
vck ck_src 0 pulse(0 {vdd} 1n 60p 60p 740p 1.6n)
xdrv1p ck_mid ck_src vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrv1n ck_mid ck_src 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrv2p clk ck_mid vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrv2n clk ck_mid 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input: +-x alternating each cycle at falling levels, then +2 mV held for kickback and droop
vsrcp srcp 0 pwl(
+ 0 {vcm+0.025} 1950p {vcm+0.025} 2000p {vcm-0.025} 3550p {vcm-0.025} 3600p {vcm+0.025} 5150p {vcm+0.025}
+ 5200p {vcm-0.025} 6750p {vcm-0.025} 6800p {vcm+0.025} 8350p {vcm+0.025} 8400p {vcm-0.025} 9950p {vcm-0.025}
+ 10000p {vcm+0.01} 11550p {vcm+0.01} 11600p {vcm-0.01} 13150p {vcm-0.01} 13200p {vcm+0.01} 14750p {vcm+0.01}
+ 14800p {vcm-0.01} 16350p {vcm-0.01} 16400p {vcm+0.005} 17950p {vcm+0.005} 18000p {vcm-0.005} 19550p {vcm-0.005}
+ 19600p {vcm+0.005} 21150p {vcm+0.005} 21200p {vcm-0.005} 22750p {vcm-0.005} 22800p {vcm+0.0025} 24350p {vcm+0.0025}
+ 24400p {vcm-0.0025} 25950p {vcm-0.0025} 26000p {vcm+0.0025} 27550p {vcm+0.0025} 27600p {vcm-0.0025} 29150p {vcm-0.0025}
+ 29200p {vcm+0.0015} 30750p {vcm+0.0015} 30800p {vcm-0.0015} 32350p {vcm-0.0015} 32400p {vcm+0.0015} 33950p {vcm+0.0015}
+ 34000p {vcm-0.0015} 35550p {vcm-0.0015} 35600p {vcm+0.001} 37150p {vcm+0.001} 37200p {vcm-0.001} 38750p {vcm-0.001}
+ 38800p {vcm+0.001} 40350p {vcm+0.001} 40400p {vcm-0.001} 41950p {vcm-0.001} 42000p {vcm+0.0005} 43550p {vcm+0.0005}
+ 43600p {vcm-0.0005} 45150p {vcm-0.0005} 45200p {vcm+0.0005} 46750p {vcm+0.0005} 46800p {vcm-0.0005} 48350p {vcm-0.0005}
+ 48400p {vcm+0.00025} 49950p {vcm+0.00025} 50000p {vcm-0.00025} 51550p {vcm-0.00025} 51600p {vcm+0.00025} 53150p {vcm+0.00025}
+ 53200p {vcm-0.00025} 54750p {vcm-0.00025} 54800p {vcm+0.001} 56350p {vcm+0.001} 56400p {vcm+0.001} 57950p {vcm+0.001}
+ 58000p {vcm+0.001})
vsrcn srcn 0 pwl(
+ 0 {vcm-0.025} 1950p {vcm-0.025} 2000p {vcm+0.025} 3550p {vcm+0.025} 3600p {vcm-0.025} 5150p {vcm-0.025}
+ 5200p {vcm+0.025} 6750p {vcm+0.025} 6800p {vcm-0.025} 8350p {vcm-0.025} 8400p {vcm+0.025} 9950p {vcm+0.025}
+ 10000p {vcm-0.01} 11550p {vcm-0.01} 11600p {vcm+0.01} 13150p {vcm+0.01} 13200p {vcm-0.01} 14750p {vcm-0.01}
+ 14800p {vcm+0.01} 16350p {vcm+0.01} 16400p {vcm-0.005} 17950p {vcm-0.005} 18000p {vcm+0.005} 19550p {vcm+0.005}
+ 19600p {vcm-0.005} 21150p {vcm-0.005} 21200p {vcm+0.005} 22750p {vcm+0.005} 22800p {vcm-0.0025} 24350p {vcm-0.0025}
+ 24400p {vcm+0.0025} 25950p {vcm+0.0025} 26000p {vcm-0.0025} 27550p {vcm-0.0025} 27600p {vcm+0.0025} 29150p {vcm+0.0025}
+ 29200p {vcm-0.0015} 30750p {vcm-0.0015} 30800p {vcm+0.0015} 32350p {vcm+0.0015} 32400p {vcm-0.0015} 33950p {vcm-0.0015}
+ 34000p {vcm+0.0015} 35550p {vcm+0.0015} 35600p {vcm-0.001} 37150p {vcm-0.001} 37200p {vcm+0.001} 38750p {vcm+0.001}
+ 38800p {vcm-0.001} 40350p {vcm-0.001} 40400p {vcm+0.001} 41950p {vcm+0.001} 42000p {vcm-0.0005} 43550p {vcm-0.0005}
+ 43600p {vcm+0.0005} 45150p {vcm+0.0005} 45200p {vcm-0.0005} 46750p {vcm-0.0005} 46800p {vcm+0.0005} 48350p {vcm+0.0005}
+ 48400p {vcm-0.00025} 49950p {vcm-0.00025} 50000p {vcm+0.00025} 51550p {vcm+0.00025} 51600p {vcm-0.00025} 53150p {vcm-0.00025}
+ 53200p {vcm+0.00025} 54750p {vcm+0.00025} 54800p {vcm-0.001} 56350p {vcm-0.001} 56400p {vcm-0.001} 57950p {vcm-0.001}
+ 58000p {vcm-0.001})
rsp srcp inp 400
rsn srcn inn 400

xdut inp inn clk q qb vdd_dut 0 strongarm

* gate load of the phase detector and deserializer
cq q 0 10f
cqb qb 0 10f

.control
set noaskquit
tran 2p 60.2n 0 5p

let half = v(vdd)[0] / 2
let period = 1.6e-9
meas tran tfirst when v(clk)=$&half rise=1

* Each cycle's decision is read at the end of evaluation and again just before the next clock.
* The levels (mV) fall in groups of four with the sign of inp - inn alternating, so the
* sensitivity is the smallest level at which that group and every larger one were right.
let k = 0
let good = 1
let delayok = 1
let sensitivity = 1000
let previous = 1000
foreach level 50 50 50 50 50 50 20 20 20 20 10 10 10 10 5 5 5 5 3 3 3 3 2 2 2 2 1 1 1 1 0.5 0.5 0.5 0.5
  if $level lt previous
    if good
      let sensitivity = previous
    end
    let previous = $level
  end
  let tend = tfirst + k * period + 0.75e-9
  let thold = tfirst + k * period + 1.55e-9
  meas tran qend find v(q) at=$&tend
  meas tran qbend find v(qb) at=$&tend
  meas tran qhold find v(q) at=$&thold
  meas tran qbhold find v(qb) at=$&thold
  let high = (qend gt half) and (qbend lt half) and (qhold gt half) and (qbhold lt half)
  let low = (qend lt half) and (qbend gt half) and (qhold lt half) and (qbhold gt half)
  let correct = high
  if k % 2
    let correct = low
  end
  if correct eq 0
    let good = 0
    echo "wrong decision at cycle $&k, $level mV"
    let timed = (k ge 3) and (k le 5) or (k ge 15) and (k le 17)
    if timed
      let delayok = 0
    end
  end
  let k = k + 1
end
if good
  let sensitivity = previous
end
if sensitivity gt 100
  echo "error: no level resolved"
  quit 1
end
echo "sensitivity_mv = $&sensitivity"

* clock to q, the later of q and qb, both directions, at 50 mV and at 5 mV
if delayok eq 0
  echo "error: wrong decision at 50 mV or 5 mV"
  quit 1
end
let delay = 0
let delay5 = 0
foreach k 4 5 16 17
  let tk = tfirst + $k * period
  let tq = 0
  let tqb = 0
  let parity = $k % 2
  if parity eq 0
    meas tran tq when v(q)=$&half rise=1 from=$&tk
    meas tran tqb when v(qb)=$&half fall=1 from=$&tk
  else
    meas tran tq when v(q)=$&half fall=1 from=$&tk
    meas tran tqb when v(qb)=$&half rise=1 from=$&tk
  end
  let late = tk + 0.8e-9
  if (tq lt tk) or (tq gt late) or (tqb lt tk) or (tqb gt late)
    echo "error: no output edge in the evaluation at cycle $k"
    quit 1
  end
  let slowest = tq - tk
  if tqb - tk gt slowest
    let slowest = tqb - tk
  end
  if $k lt 10
    if slowest gt delay
      let delay = slowest
    end
  else
    if slowest gt delay5
      let delay5 = slowest
    end
  end
end
let delay = delay * 1e12
let delay5 = delay5 * 1e12
echo "clk_to_q_ps = $&delay"
echo "clk_to_q_5mv_ps = $&delay5"

* Kickback over the held cycles, as the drop across the 400 ohm sources. The single-ended
* figure is mostly common mode (channel charge of the pair as the tail turns on).
let tkick = tfirst + 34 * period - 0.4e-9
let tstop = tfirst + 36 * period + 1.5e-9
let kickp = v(inp) - v(srcp)
let kickn = v(inn) - v(srcn)
let kickd = kickp - kickn
meas tran kpmax max kickp from=$&tkick to=$&tstop
meas tran kpmin min kickp from=$&tkick to=$&tstop
meas tran knmax max kickn from=$&tkick to=$&tstop
meas tran knmin min kickn from=$&tkick to=$&tstop
meas tran kdmax max kickd from=$&tkick to=$&tstop
meas tran kdmin min kickd from=$&tkick to=$&tstop
let kick = 1e3 * max(max(abs(kpmax), abs(kpmin)), max(abs(knmax), abs(knmin)))
let kickdiff = 1e3 * max(abs(kdmax), abs(kdmin))
echo "kickback_single_mv = $&kick"
echo "kickback_mv = $&kickdiff"

* droop of the held outputs while the core resolves the same 2 mV twice more
let tdroop = tfirst + 34 * period + 0.8e-9
meas tran qmin min v(q) from=$&tdroop to=$&tstop
meas tran qbmax max v(qb) from=$&tdroop to=$&tstop
let droop = 1e3 * max(v(vdd)[0] - qmin, qbmax)
echo "output_droop_mv = $&droop"

* slicer supply current over the level cycles
let t2 = tfirst + 2 * period
let t34 = tfirst + 34 * period
meas tran idut avg i(vdut) from=$&t2 to=$&t34
let current = -1e6 * idut
echo "current_ua = $&current"
.endc

.end
