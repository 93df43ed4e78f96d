Input common-mode window of the input pair under ground bounce, ss_cold

* Corner ss_cold (ss devices, 1.62 V, -40 C)
* For ff_hot, change the section to ff, supply to 1.98 and .temp to 125.
* The kit offers its high and low passive corners only with tt devices. This deck
* has no resistor or capacitor, so the ss and ff sections serve as they are.
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" ss
.param supply = 1.62
.temp -40

* Written by PYTHONPATH=. python3 -m sizer.build designs/comparator.py build --views netlist
.include "../../build/netlist/input_pair.spice"

* Rails and inputs
* vdd and the inputs are referred to the quiet ground (node 0). Only vss is lifted, by vlift.
vsupply vdd 0 {supply}
vlift vss 0 0
vin in 0 0.95

* Pair and diode loads
xpair in in dp dn tail vdd vss input_pair
xloadp dp dp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1
xloadn dn dn vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1

* Tail and its mirror
* W = 1.23 um carries 2 uA at gm/ID = 12 /V at tt (1.62 uA/um at L = 2 um, VDS = 0.4 V).
vsense tail drain 0
xtail drain bias vss vss sky130_fd_pr__nfet_01v8 W=1.23 L=2
xmirror bias bias vss vss sky130_fd_pr__nfet_01v8 W=1.23 L=2
iref vdd bias 2u

.control
set num_threads=1

* Quiet ground
dc vin 0.70 1.10 0.001
let itail = i(vsense)
let vds = v(dp) - v(tail)
meas dc tail_a find itail at=0.95
let floor_a = 0.95 * tail_a
set floor = $&floor_a
meas dc window_low_v when itail=$floor cross=1
meas dc pair_vds_top_v find vds at=1.03

* vss lifted by 50 mV
* The edge is taken against the quiet tail current at 0.95 V, the current the
* pair is sized for, so that it moves by the lift alone.
alter vlift dc = 0.05
dc vin 0.70 1.10 0.001
let itail = i(vsense)
meas dc tail_lifted_a find itail at=0.95
meas dc window_low_lifted_v when itail=$floor cross=1
.endc

.end
