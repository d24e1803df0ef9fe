* Charge from A to B, integrated into node Q in coulombs. The current is copied into 1 F, so Q
* holds the charge as the simulator integrated it. A trapezoidal sum of a saved meter current
* ('meas integ') was 0.3 to 0.5% high on a bare capacitor and moved with the time steps.
.subckt charge_meter a b q
vmeter a b 0
fcopy 0 q vmeter 1
chold q 0 1
rleak q 0 1e15
.ends charge_meter
