khold pedestal: step of the hold-node difference across the sampling edge, core alone
.param vdd=1.8

vsupply vdd 0 {vdd}

* levels from make core-bias (the macro at typical, zero input, in track)

* both inputs at one bias through the converter's output impedance
vbias bias 0 1.037
rsignal bias in_signal 540
rreplica bias in_replica 540

* converter output capacitance; without it the sampling edge's common-mode
* step is -0.4 mV against the macro's -12 mV at typical, and -10 mV with it
cysignal in_signal 0 0.5p
cyreplica in_replica 0 0.5p

* clock driver output stage: 0.3 ns edges through 100 ohm, sampling edge at 20 ns
vtrack track_source 0 pwl(0 {vdd} 20n {vdd} 20.3n 0)
rtrack track_source track 100
vtrack_b track_b_source 0 pwl(0 0 20n 0 20.3n {vdd})
rtrack_b track_b_source track_b 100

* tail sink, cascode gate and drains
itail tail 0 639u
vcasn vcasn 0 1.316
vdrain1 drain1 0 1.059
vdrain2 drain2 0 0.901

xcore vdd 0 in_signal in_replica track track_b tail drain1 drain2 vcasn sample_core

.save v(xcore.hold_signal) v(xcore.hold_replica)
.control
tran 0.01n 26n 0 0.02n
let difference = v(xcore.hold_signal) - v(xcore.hold_replica)
meas tran difference_before find difference at=19.9n
meas tran difference_after find difference at=25n
meas tran signal_before find v(xcore.hold_signal) at=19.9n
meas tran signal_after find v(xcore.hold_signal) at=25n
let pedestal_mv = 1e3 * (difference_after - difference_before)
let common_mv = 1e3 * (signal_after - signal_before)
print pedestal_mv
print common_mv
.endc
.end
