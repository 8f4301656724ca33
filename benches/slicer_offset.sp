StrongARM slicer offset and hysteresis by a slow differential ramp up and down

.param vcm=1.35

vdd vdd 0 {vdd}

* clock: 625 MHz source into a two-stage inverter driver
vck ck_src 0 pulse(0 {vdd} 1n 60p 60p 740p 1.6n)
xdrv1p ck_mid ck_src vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrv1n ck_mid ck_src 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrv2p clk ck_mid vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrv2n clk ck_mid 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* inp - inn ramps from -25 mV to +25 mV over 160 clocks and back
vsrcp srcp 0 pwl(0 {vcm-0.0125} 1n {vcm-0.0125} 257n {vcm+0.0125} 513n {vcm-0.0125})
vsrcn srcn 0 pwl(0 {vcm+0.0125} 1n {vcm+0.0125} 257n {vcm-0.0125} 513n {vcm+0.0125})
rsp srcp inp 400
rsn srcn inn 400

xdut inp inn clk q qb vdd 0 strongarm
cq q 0 10f
cqb qb 0 10f

.control
set noaskquit
tran 5p 513n 0 10p
let half = v(vdd)[0] / 2
let period = 1.6e-9
meas tran tfirst when v(clk)=$&half rise=1

* trip on the way up: the clock edge before q last rose; on the way down: before q last fell
meas tran tup when v(q)=$&half rise=last to=257n
meas tran tdown when v(q)=$&half fall=last from=257n
let eup = tfirst + floor((tup - tfirst) / period) * period
let edown = tfirst + floor((tdown - tfirst) / period) * period
meas tran pup find v(srcp) at=$&eup
meas tran nup find v(srcn) at=$&eup
meas tran pdown find v(srcp) at=$&edown
meas tran ndown find v(srcn) at=$&edown
if (eup gt 257e-9) or (edown lt 257e-9)
  echo "error: no trip on one of the ramps"
  quit 1
end
let offset = 1e3 * (pup - nup + pdown - ndown) / 2
let hysteresis = 1e3 * ((pup - nup) - (pdown - ndown))
echo "offset_mv = $&offset"
echo "hysteresis_mv = $&hysteresis"
.endc

.end
