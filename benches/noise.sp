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
xload iout 0 output_load

* output current as a voltage, noiseless
hout nout 0 viout 1

* hold-node capacitance: a second core, tracking, driven at its signal input
xfixture vdd 0 fixture_in fixture_replica vdd 0 fixture_tail fixture_drain1 fixture_drain2 fixture_vcasn sample_core
vfixture fixture_in 0 dc 1.1 ac 1
vfixture_replica fixture_replica 0 1.1
ifixture_tail fixture_tail 0 600u
vfixture_drain1 fixture_drain1 0 1.2
vfixture_drain2 fixture_drain2 0 1.2
vfixture_vcasn fixture_vcasn 0 1.45

* die temperature as a node voltage
btemperature temperature 0 v=temper
rtemperature temperature 0 1meg

.control
op
let temp_c = v(temperature)
echo temp_c $&temp_c > noise.dat

ac lin 1 10k 10k
let hold_diff = v(xdut.xopen.xcore.hold_signal) - v(xdut.xopen.xcore.hold_replica)
let g = mag(i(viout)) / mag(hold_diff)
echo G $&g >> noise.dat
ac lin 1 1meg 1meg
let chold = abs(imag(i(vfixture))) / (2 * pi * 1e6)
echo chold $&chold >> noise.dat

noise v(xdut.xopen.xcore.hold_signal, xdut.xopen.xcore.hold_replica) isignal dec 20 1k 10g
let sh_wide = onoise_total^2
echo sh_wide $&sh_wide >> noise.dat
noise v(xdut.xopen.xcore.hold_signal, xdut.xopen.xcore.hold_replica) isignal dec 20 1k 10meg
let sh_band = onoise_total^2
echo sh_band $&sh_band >> noise.dat
noise v(nout) isignal dec 20 1k 10meg
let out_track_band = onoise_total^2
echo out_track_band $&out_track_band >> noise.dat

* hold: switches open
alter vclock dc = 0
op
noise v(nout) isignal dec 20 1k 10meg
let sb_band = onoise_total^2
echo sb_band $&sb_band >> noise.dat
.endc
.end
