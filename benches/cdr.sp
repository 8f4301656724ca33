* cdr: Alexander detector and charge pump, decisions and integral pump currents
.param tq=0.07n
.option num_threads=1

* supplies
vpd vdd_pd 0 {vdd}
vcp vdd_cp 0 {vdd}
vbench vdd 0 {vdd}

* quadrature clocks behind 50 ohm, mid-rise of ck0 at 1.0 ns + n x 1.6 ns
vck0 ck0_s 0 pulse(0 {vdd} 0.97n 60p 60p 0.74n 1.6n)
vck180 ck180_s 0 pulse({vdd} 0 0.97n 60p 60p 0.74n 1.6n)
rck0 ck0_s ck0 50
rck180 ck180_s ck180 50

* Slicer outputs. Each source is the complement of a slicer latch output and drives a kit
* inverter sized like that latch's output stage. Delaying the sources by tq = 70 ps and
* 170 ps puts the detector inputs about 150 ps and 250 ps after their clock at tt.
* bits 0000011111000111010100100100010100000, one per half clock from d0 of cycle 0
* edge samples 000011111000011110011111110011000000
* cases per crossing, a then b: N N, N N, L N, N N, N L, N N, E N, N E, L L, E E, X L, E X,
*   L E, N N, then with cdr_en low L E, E L, N N (L late, E early, N no transition, X no
*   transition with a wrong edge sample)
vd0 d0_s 0 pwl(0 {vdd}
+ 5.80n {vdd} 5.86n {0} 9.00n {0} 9.06n {vdd} 12.20n {vdd} 12.26n {0}
+ 13.80n {0} 13.86n {vdd} 18.60n {vdd} 18.66n {0} 20.20n {0} 20.26n {vdd}
+ ) td={tq}
ve0 e0_s 0 pwl(0 {vdd}
+ 4.60n {vdd} 4.66n {0} 9.40n {0} 9.46n {vdd} 12.60n {vdd} 12.66n {0}
+ 15.80n {0} 15.86n {vdd} 17.40n {vdd} 17.46n {0} 22.20n {0} 22.26n {vdd}
+ 23.80n {vdd} 23.86n {0} 25.40n {0} 25.46n {vdd}
+ ) td={tq}
vd1 d1_s 0 pwl(0 {vdd}
+ 5.00n {vdd} 5.06n {0} 9.80n {0} 9.86n {vdd} 11.40n {vdd} 11.46n {0}
+ 17.80n {0} 17.86n {vdd} 21.00n {vdd} 21.06n {0} 22.60n {0} 22.66n {vdd}
+ 24.20n {vdd} 24.26n {0} 27.40n {0} 27.46n {vdd}
+ ) td={tq}
ve1 e1_s 0 pwl(0 {vdd}
+ 5.40n {vdd} 5.46n {0} 8.60n {0} 8.66n {vdd} 11.80n {vdd} 11.86n {0}
+ 15.00n {0} 15.06n {vdd} 16.60n {vdd} 16.66n {0} 23.00n {0} 23.06n {vdd}
+ 24.60n {vdd} 24.66n {0} 26.20n {0} 26.26n {vdd}
+ ) td={tq}

rd0 d0_s d0_g 50
re0 e0_s e0_g 50
rd1 d1_s d1_g 50
re1 e1_s e1_g 50
xdrp0 d0 d0_g vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 nrd=0.17 nrs=0.17
xdrn0 d0 d0_g 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35
xdrp1 e0 e0_g vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 nrd=0.17 nrs=0.17
xdrn1 e0 e0_g 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35
xdrp2 d1 d1_g vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 nrd=0.17 nrs=0.17
xdrn2 d1 d1_g 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35
xdrp3 e1 e1_g vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 nrd=0.17 nrs=0.17
xdrn3 e1 e1_g 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35

* logic inputs: cdr_en drops before the pair a decision of cycle 14 is registered
ven cdr_en_s 0 pwl(0 {vdd} 24.57n {vdd} 24.63n 0)
ren cdr_en_s cdr_en 50
vhold int_hold_s 0 pwl(0 {vdd} 2.0n {vdd} 2.06n 0)
rhold int_hold_s int_hold 50
vref vref_mid 0 0.9

* detector, pump and integrator
xpd d0 e0 d1 e1 ck0 ck180 cdr_en early late early2 late2 vdd_pd 0 pd
xcp early late early2 late2 int_hold v_int ib vdd_cp 0 cp
xint int_hold vref_mid v_int vdd 0 integ
iib vdd ib 10u

* static pumps: both pairs late, both early, all off, late with int_hold; v_int swept
vhi hi 0 {vdd}
xcpu 0 hi 0 hi 0 v_int_u ib_u vdd 0 cp
xcpd hi 0 hi 0 0 v_int_n ib_n vdd 0 cp
xcpo 0 0 0 0 0 v_int_o ib_o vdd 0 cp
xcph 0 hi 0 hi hi v_int_h ib_h vdd 0 cp
vsweep v_sweep 0 0.9
vmu v_int_u v_sweep 0
vmn v_int_n v_sweep 0
vmo v_int_o v_sweep 0
vmh v_int_h v_sweep 0
iibu vdd ib_u 10u
iibn vdd ib_n 10u
iibo vdd ib_o 10u
iibh vdd ib_h 10u

.control
* The pattern runs twice, with the slicer outputs at the short and the long end of their
* delay. Decisions are the worse of the two runs.
set late_bad = 0
set early_bad = 0
set gate_bad = 0
foreach delay 0.07n 0.17n
  alterparam tq=$delay
  reset
  tran 20p 29.5n

  meas tran supply find v(vdd_pd) at=1n
  let half = supply / 2
  meas tran tin when v(d1)=half rise=1 from=11.4n to=12.6n
  let input_delay_ps = (tin - 11.4e-9) * 1e12
  print input_delay_ps

  meas tran ipd avg i(vpd) from=2.6n to=28.2n
  meas tran icp avg i(vcp) from=2.6n to=28.2n
  let pd_supply_ua = -ipd * 1e6
  let cp_supply_ua = -icp * 1e6
  meas tran vint0 find v(v_int) at=3.0n
  meas tran vint1 find v(v_int) at=24.0n
  let vint_net_mv = (vint1 - vint0) * 1e3
  print vint_net_mv pd_supply_ua cp_supply_ua

* Decisions. Triplet n of pair a is registered at the ck0 edge of cycle n+1 and of pair b
* at the ck180 edge half a clock later; every output is sampled four times in its clock.
* Codes are 1 late, 2 early, 0 neither; cycles 14 and 15 are expected quiet (cdr_en low).
  linearize v(late) v(early) v(late2) v(early2) v(vdd_pd)
  compose code_a values 0 0 1 0 0 0 2 0 1 2 0 2 1 0 0 0
  compose code_b values 0 0 0 0 1 0 0 2 1 2 1 0 2 0 0 0
  compose offsets values 0.4e-9 0.8e-9 1.2e-9 1.5e-9
  let late_errors = 0
  let early_errors = 0
  let cross_errors = 0
  let gate_errors = 0
  let late_seen = 0
  let early_seen = 0
  let n = 0
  while n < 16
    let k = 0
    while k < 4
      let ia = floor((2.6e-9 + n * 1.6e-9 + offsets[k]) / 20e-12)
      let ib = floor((3.4e-9 + n * 1.6e-9 + offsets[k]) / 20e-12)
      let la = v(late)[ia] gt v(vdd_pd)[ia] / 2
      let ea = v(early)[ia] gt v(vdd_pd)[ia] / 2
      let lb = v(late2)[ib] gt v(vdd_pd)[ib] / 2
      let eb = v(early2)[ib] gt v(vdd_pd)[ib] / 2
      let late_errors = late_errors + (la ne (code_a[n] eq 1)) + (lb ne (code_b[n] eq 1))
      let early_errors = early_errors + (ea ne (code_a[n] eq 2)) + (eb ne (code_b[n] eq 2))
      let cross_errors = cross_errors + (ea and (code_a[n] eq 1)) + (eb and (code_b[n] eq 1))
      let cross_errors = cross_errors + (la and (code_a[n] eq 2)) + (lb and (code_b[n] eq 2))
      let late_seen = late_seen + (la and (code_a[n] eq 1)) + (lb and (code_b[n] eq 1))
      let early_seen = early_seen + (ea and (code_a[n] eq 2)) + (eb and (code_b[n] eq 2))
      if n ge 14
        let gate_errors = gate_errors + la + ea + lb + eb
      end
      let k = k + 1
    end
    let n = n + 1
  end
  let bad = $late_bad + late_errors + cross_errors + (late_seen ne 24)
  set late_bad = "$&bad"
  let bad = $early_bad + early_errors + cross_errors + (early_seen ne 24)
  set early_bad = "$&bad"
  let bad = $gate_bad + gate_errors
  set gate_bad = "$&bad"
end

let late_ok = $late_bad eq 0
let early_ok = $early_bad eq 0
let gate_ok = $gate_bad eq 0
print late_ok early_ok gate_ok

* static pump currents, v_int swept over the compliance range
dc vsweep 0.4 1.4 0.02
meas dc iup find i(vmu) at=0.9
meas dc idn find i(vmn) at=0.9
meas dc ioff find i(vmo) at=0.9
meas dc ihold find i(vmh) at=0.9
let icp_up_ua = iup * 1e6
let icp_dn_ua = -idn * 1e6
let icp_off_na = abs(ioff) * 1e9
let icp_hold_na = abs(ihold) * 1e9
let mismatch = abs(200 * (i(vmu) + i(vmn)) / (i(vmu) - i(vmn)))
meas dc icp_mismatch_pct max mismatch from=0.5 to=1.3
meas dc iup_least min i(vmu) from=0.4 to=1.4
meas dc idn_least max i(vmn) from=0.4 to=1.4
let icp_up_least_ua = iup_least * 1e6
let icp_dn_least_ua = -idn_least * 1e6
print icp_up_ua icp_dn_ua icp_mismatch_pct icp_up_least_ua icp_dn_least_ua icp_off_na icp_hold_na
.endc
.end
