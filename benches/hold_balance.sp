khold hold balance: hold-node difference against their common step when the tail turns off in hold, core alone
.param vdd=1.8

vsupply vdd 0 {vdd}

* levels from make core-bias, as in the pedestal bench
vbias bias 0 1.037
rsignal bias in_signal 540
rreplica bias in_replica 540
cysignal in_signal 0 0.5p
cyreplica in_replica 0 0.5p

* hold from 10 ns
vtrack track_source 0 pwl(0 {vdd} 10n {vdd} 10.3n 0)
rtrack track_source track 100
vtrack_b track_b_source 0 pwl(0 0 10n 0 10.3n {vdd})
rtrack_b track_b_source track_b 100

* tail falls to zero at 20 ns, so the pair's channel charge leaves both hold nodes
* through its gate capacitance. equal hold capacitors take equal steps
itail tail 0 pwl(0 639u 20n 639u 21n 0)
vcasn vcasn 0 1.316
vdrain1 drain1 0 1.059
vdrain2 drain2 0 0.901

xcore vdd 0 in_signal in_replica track track_b tail drain1 drain2 vcasn sample_core

.save v(xcore.hold_signal) v(xcore.hold_replica)
.control
tran 0.01n 30n 0 0.02n
let difference = v(xcore.hold_signal) - v(xcore.hold_replica)
let common = (v(xcore.hold_signal) + v(xcore.hold_replica)) / 2
meas tran difference_before find difference at=19.9n
meas tran difference_after find difference at=29n
meas tran common_before find common at=19.9n
meas tran common_after find common at=29n
let common_mv = 1e3 * (common_after - common_before)
let ratio_pct = 100 * (difference_after - difference_before) / (common_after - common_before)
print common_mv
print ratio_pct
.endc
.end
