CTLE gain and peaking for every code with termination and four slicer loads
* A bench driver behind 50 ohm per side feeds the terminated inputs, and
* gain is taken from the CTLE input pins to its outputs. The slicers sit in
* reset (clock low). The CTLE takes its bias from the bias cell fed with 20 uA, as
* in the lane. Each code has its own copy so no source is altered.

.param vdd=1.8
.param vref=0.2275

.subckt front inp inn outp outn c2 c1 c0 vdd vss
vsp srcp vss dc 1.2 ac 0.5
vsn srcn vss dc 1.2 ac -0.5
rsp srcp inp 50
rsn srcn inn 50
xterm inp inn vterm vss term
vterm vterm vss 1.2
iin vdd ibias 20u
xbias ibias ib ib_dac ib_vtoi ib_cp ib_spare vdd vss bias
vref vref_ir vss {vref}
xctle inp inn outp outn c2 c1 c0 vref_ir ib vdd vss ctle
xs1 outp outn vss q1 qb1 vdd vss strongarm
xs2 outp outn vss q2 qb2 vdd vss strongarm
xs3 outp outn vss q3 qb3 vdd vss strongarm
xs4 outp outn vss q4 qb4 vdd vss strongarm
.ends

vdd vdd 0 {vdd}
x0 inp0 inn0 outp0 outn0 0 0 0 vdd 0 front
x1 inp1 inn1 outp1 outn1 0 0 vdd vdd 0 front
x2 inp2 inn2 outp2 outn2 0 vdd 0 vdd 0 front
x3 inp3 inn3 outp3 outn3 0 vdd vdd vdd 0 front
x4 inp4 inn4 outp4 outn4 vdd 0 0 vdd 0 front
x5 inp5 inn5 outp5 outn5 vdd 0 vdd vdd 0 front
x6 inp6 inn6 outp6 outn6 vdd vdd 0 vdd 0 front
x7 inp7 inn7 outp7 outn7 vdd vdd vdd vdd 0 front

.control
* gain from the CTLE pins at 1 kHz (dc), 10 MHz and 625 MHz
ac lin 1 1e3 1e3
let g = db(v(outp0) - v(outn0)) - db(v(inp0) - v(inn0))
set dc0 = $&g
let g = db(v(outp1) - v(outn1)) - db(v(inp1) - v(inn1))
set dc1 = $&g
let g = db(v(outp2) - v(outn2)) - db(v(inp2) - v(inn2))
set dc2 = $&g
let g = db(v(outp3) - v(outn3)) - db(v(inp3) - v(inn3))
set dc3 = $&g
let g = db(v(outp4) - v(outn4)) - db(v(inp4) - v(inn4))
set dc4 = $&g
let g = db(v(outp5) - v(outn5)) - db(v(inp5) - v(inn5))
set dc5 = $&g
let g = db(v(outp6) - v(outn6)) - db(v(inp6) - v(inn6))
set dc6 = $&g
let g = db(v(outp7) - v(outn7)) - db(v(inp7) - v(inn7))
set dc7 = $&g
ac lin 1 10e6 10e6
let g = db(v(outp0) - v(outn0)) - db(v(inp0) - v(inn0))
set lf0 = $&g
let g = db(v(outp1) - v(outn1)) - db(v(inp1) - v(inn1))
set lf1 = $&g
let g = db(v(outp2) - v(outn2)) - db(v(inp2) - v(inn2))
set lf2 = $&g
let g = db(v(outp3) - v(outn3)) - db(v(inp3) - v(inn3))
set lf3 = $&g
let g = db(v(outp4) - v(outn4)) - db(v(inp4) - v(inn4))
set lf4 = $&g
let g = db(v(outp5) - v(outn5)) - db(v(inp5) - v(inn5))
set lf5 = $&g
let g = db(v(outp6) - v(outn6)) - db(v(inp6) - v(inn6))
set lf6 = $&g
let g = db(v(outp7) - v(outn7)) - db(v(inp7) - v(inn7))
set lf7 = $&g
ac lin 1 625e6 625e6
let g = db(v(outp0) - v(outn0)) - db(v(inp0) - v(inn0))
set hf0 = $&g
let g = db(v(outp1) - v(outn1)) - db(v(inp1) - v(inn1))
set hf1 = $&g
let g = db(v(outp2) - v(outn2)) - db(v(inp2) - v(inn2))
set hf2 = $&g
let g = db(v(outp3) - v(outn3)) - db(v(inp3) - v(inn3))
set hf3 = $&g
let g = db(v(outp4) - v(outn4)) - db(v(inp4) - v(inn4))
set hf4 = $&g
let g = db(v(outp5) - v(outn5)) - db(v(inp5) - v(inn5))
set hf5 = $&g
let g = db(v(outp6) - v(outn6)) - db(v(inp6) - v(inn6))
set hf6 = $&g
let g = db(v(outp7) - v(outn7)) - db(v(inp7) - v(inn7))
set hf7 = $&g

let pk = $hf0 - $lf0
echo "ctle_dc_db_c0 = $dc0"
echo "ctle_gain625_db_c0 = $hf0"
echo "ctle_peak_db_c0 = $&pk"
let pk = $hf1 - $lf1
echo "ctle_dc_db_c1 = $dc1"
echo "ctle_gain625_db_c1 = $hf1"
echo "ctle_peak_db_c1 = $&pk"
let pk = $hf2 - $lf2
echo "ctle_dc_db_c2 = $dc2"
echo "ctle_gain625_db_c2 = $hf2"
echo "ctle_peak_db_c2 = $&pk"
let pk = $hf3 - $lf3
echo "ctle_dc_db_c3 = $dc3"
echo "ctle_gain625_db_c3 = $hf3"
echo "ctle_peak_db_c3 = $&pk"
let pk = $hf4 - $lf4
echo "ctle_dc_db_c4 = $dc4"
echo "ctle_gain625_db_c4 = $hf4"
echo "ctle_peak_db_c4 = $&pk"
let pk = $hf5 - $lf5
echo "ctle_dc_db_c5 = $dc5"
echo "ctle_gain625_db_c5 = $hf5"
echo "ctle_peak_db_c5 = $&pk"
let pk = $hf6 - $lf6
echo "ctle_dc_db_c6 = $dc6"
echo "ctle_gain625_db_c6 = $hf6"
echo "ctle_peak_db_c6 = $&pk"
let pk = $hf7 - $lf7
echo "ctle_dc_db_c7 = $dc7"
echo "ctle_gain625_db_c7 = $hf7"
echo "ctle_peak_db_c7 = $&pk"
.endc
.end
