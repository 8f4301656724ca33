CTLE operating point with four slicer loads at codes 0 and 7
* Inputs rest at vterm through the termination, the slicers sit in reset
* (clock low), the bias comes from the bias cell fed with 20 uA as in the lane, and
* each code has its own copy so no source is altered.

.param vdd=1.8
.param vref=0.2275

.subckt front inp inn outp outn c2 c1 c0 vctle vdd vss
xterm inp inn vterm vss term
vterm vterm vss 1.2
iin vdd ibias 20u
xbias ibias ib ib_dac ib_vtoi ib_cp ib_spare vdd vss bias
vref vref_ir vss {vref}
xctle inp inn outp outn c2 c1 c0 vref_ir ib vctle vss ctle
xs1 outp outn vss q1 qb1 vdd vss strongarm
xs2 outp outn vss q2 qb2 vdd vss strongarm
xs3 outp outn vss q3 qb3 vdd vss strongarm
xs4 outp outn vss q4 qb4 vdd vss strongarm
.ends

vdd vdd 0 {vdd}
vctle0 vctle0 0 {vdd}
vctle7 vctle7 0 {vdd}
x0 inp0 inn0 outp0 outn0 0 0 0 vctle0 vdd 0 front
x7 inp7 inn7 outp7 outn7 vdd vdd vdd vctle7 vdd 0 front

.control
op
let cm0 = (v(outp0) + v(outn0)) / 2
let cm7 = (v(outp7) + v(outn7)) / 2
let ma = -i(vctle0) * 1000
echo "ctle_cm_c0 = $&cm0"
echo "ctle_cm_c7 = $&cm7"
echo "ctle_ma = $&ma"
.endc
.end
