Termination resistance of each side
* Bench currents of 1 mA into inp and 0.5 mA into inn, so a swapped
* side or a wrong scale shows up in both figures.

.param vdd=1.8
xterm inp inn vterm 0 term
vterm vterm 0 1.2
ip 0 inp dc 1m
in 0 inn dc 0.5m

.control
op
let rp = (v(inp) - v(vterm)) / 1m
let rn = (v(inn) - v(vterm)) / 0.5m
echo "rp_ohm = $&rp"
echo "rn_ohm = $&rn"
.endc
.end
