Bias mirror outputs against output voltage
* Every output sinks into the same bench node through its own ammeter,
* and that node is stepped from 0.5 to 1.2 V.

.param vdd=1.8
vdd vdd 0 {vdd}
ibias vdd ibias 20u
xbias ibias o1 o2 o3 o4 o5 vdd 0 bias
vout out 0 0.5
va1 o1 out 0
va2 o2 out 0
va3 o3 out 0
va4 o4 out 0
va5 o5 out 0

.control
dc vout 0.5 1.2 0.7
let lo = 1e6 * vector(5)
let hi = 1e6 * vector(5)
let k = 0
foreach name va1 va2 va3 va4 va5
  let cur = i($name) * 1e6
  let lo[k] = cur[0]
  let hi[k] = cur[1]
  let k = k + 1
end
let change = 100 * abs(hi - lo) / lo
let lowest = vecmin(lo)
if vecmin(hi) < lowest
  let lowest = vecmin(hi)
end
let highest = vecmax(lo)
if vecmax(hi) > highest
  let highest = vecmax(hi)
end
let worst = vecmax(change)
echo "ib_min_ua = $&lowest"
echo "ib_max_ua = $&highest"
echo "ib_change_pct = $&worst"
.endc
.end
