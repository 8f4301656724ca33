Window comparators on the integrator, v_int ramped 60 mV through each reference

.param vref_hi=1.1 vref_lo=0.7
.param tclk=128n
.param iramp=31.25n

vdd vdd 0 {vdd}

* references behind 1 kohm
vrefh refh_src 0 {vref_hi}
rrefh refh_src vref_hi 1k
vrefl refl_src 0 {vref_lo}
rrefl refl_src vref_lo 1k

* win_clk from the logic: 31.25 MHz / 4, 0.5 ns edges, 500 ohm source
vclk clk_src 0 pulse(0 {vdd} 256n 0.5n 0.5n {tclk/2-0.5n} {tclk})
rclk clk_src win_clk 500

* integrators preset 30 mV short of each reference, then ramped 60 mV over 60 clocks
vhold int_hold 0 pwl(0 {vdd} 200n {vdd} 201n 0)
vstarth starth 0 {vref_hi-0.03}
vstartl startl 0 {vref_lo+0.03}
xinth int_hold starth v_int_hi vdd 0 integ
xintl int_hold startl v_int_lo vdd 0 integ
iramph 0 v_int_hi {iramp}
irampl v_int_lo 0 {iramp}

xhi v_int_hi vref_hi win_clk win_hi vdd 0 wincmp_n
xlo v_int_lo vref_lo win_clk win_lo vdd 0 wincmp_p

* logic input load
chi win_hi 0 5f
clo win_lo 0 5f

.control
set noaskquit
tran 0.1n 7.9u 0 0.1n
let half = v(vdd)[0] / 2
let period = 128e-9
meas tran tfirst when v(win_clk)=$&half rise=1

* The trip is the clock edge before the last rise of each output. Its error is v_int minus
* the reference just before that edge (the edge itself kicks the reference), within one ramp
* step (1 mV) of the true trip point.
meas tran thi when v(win_hi)=$&half rise=last
meas tran tlo when v(win_lo)=$&half rise=last
meas tran hiend find v(win_hi) at=7.89u
meas tran loend find v(win_lo) at=7.89u
if (hiend lt half) or (loend lt half)
  echo "error: a comparator did not end asserted"
  quit 1
end
let ehi = tfirst + floor((thi - tfirst) / period) * period
let elo = tfirst + floor((tlo - tfirst) / period) * period
let shi = ehi - 2e-9
let slo = elo - 2e-9
meas tran vinthi find v(v_int_hi) at=$&shi
meas tran vrefhi find v(vref_hi) at=$&shi
meas tran vintlo find v(v_int_lo) at=$&slo
meas tran vreflo find v(vref_lo) at=$&slo
* droop of each output once it has tripped, to the end of the run
let ahi = ehi + period
let alo = elo + period
meas tran hidroop min v(win_hi) from=$&ahi to=7.89u
meas tran lodroop min v(win_lo) from=$&alo to=7.89u
let droop = 1e3 * (v(vdd)[0] - min(hidroop, lodroop))
let triphi = 1e3 * abs(vinthi - vrefhi)
let triplo = 1e3 * abs(vintlo - vreflo)
let dhi = thi - ehi
let dlo = tlo - elo
let fhi = dhi / (period / 2)
let flo = dlo / (period / 2)
let dhi = dhi * 1e9
let dlo = dlo * 1e9
echo "trip_hi_mv = $&triphi"
echo "trip_lo_mv = $&triplo"
echo "decision_hi_ns = $&dhi"
echo "decision_lo_ns = $&dlo"
echo "decision_frac_hi = $&fhi"
echo "decision_frac_lo = $&flo"
echo "output_droop_mv = $&droop"
.endc

.end
