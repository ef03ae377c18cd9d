khold noise: track-mode .noise at the hold nodes and the output, hold-mode .noise at the output
.include spice/khold.spice
.include benches/fixture.spice
.param vdd=1.8

vsupply vdd 0 {vdd}
vclock clock_source 0 dc {vdd}
rclock clock_source clk 200

isignal 0 signal dc 0 ac 1
vsignal signal iin 0
xinput iin 0 input_port

xref iref 0 iref_port
xdut vdd 0 iin iout_pin clk iref 0 0 0 0 0 vdd 0 0 0 0 0 vdd khold
viout iout_pin iout 0
xload iout vdd 0 output_load

* output current as a voltage, noiseless
hout nout 0 viout 1

* the hold nodes float in hold, so for the hold-mode operating point they are
* pinned at their tracked voltage through 100 Mohm, noiseless so that it adds nothing
rpin_signal xdut.xopen.xcore.hold_signal pin_signal 100meg noisy=0
vpin_signal pin_signal 0 1
rpin_replica xdut.xopen.xcore.hold_replica pin_replica 100meg noisy=0
vpin_replica pin_replica 0 1

* probe for the hold capacitance at the macro's own node
ichold 0 xdut.xopen.xcore.hold_signal dc 0 ac 0

* die temperature as a node voltage
btemperature temperature 0 v=temper
rtemperature temperature 0 1meg

.control
op
let temp_c = v(temperature)
echo temp_c $&temp_c > noise.dat
let held_signal = v(xdut.xopen.xcore.hold_signal)
let held_replica = v(xdut.xopen.xcore.hold_replica)
set held_signal = $&held_signal
echo held_signal $&held_signal >> noise.dat
set held_replica = $&held_replica

ac lin 1 10k 10k
let hold_diff = v(xdut.xopen.xcore.hold_signal) - v(xdut.xopen.xcore.hold_replica)
let g = mag(i(viout)) / mag(hold_diff)
echo G $&g >> noise.dat
noise v(xdut.xopen.xcore.hold_signal, xdut.xopen.xcore.hold_replica) isignal dec 20 1k 10g
let sh_wide = onoise_total^2
echo sh_wide $&sh_wide >> noise.dat
noise v(xdut.xopen.xcore.hold_signal, xdut.xopen.xcore.hold_replica) isignal dec 20 1k 10meg
let sh_band = onoise_total^2
echo sh_band $&sh_band >> noise.dat
noise v(nout) isignal dec 20 1k 10meg
let out_track_band = onoise_total^2
echo out_track_band $&out_track_band >> noise.dat

* hold: switches open, hold nodes pinned where they tracked
alter vpin_signal dc = $held_signal
alter vpin_replica dc = $held_replica
alter vclock dc = 0
op
let hold_signal_v = v(xdut.xopen.xcore.hold_signal)
echo hold_signal_v $&hold_signal_v >> noise.dat
noise v(nout) isignal dec 20 1k 10meg
let sb_band = onoise_total^2
echo sb_band $&sb_band >> noise.dat

* hold capacitance: admittance of the floating node at 1 MHz
alter isignal ac = 0
alter ichold ac = 1
ac lin 1 1meg 1meg
let chold = imag(1 / v(xdut.xopen.xcore.hold_signal)) / (2 * pi * 1e6)
echo chold $&chold >> noise.dat
.endc
.end
