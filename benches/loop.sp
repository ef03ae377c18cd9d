khold loop: Tian probe in each converter's loop, clock held high and then low, and in the output mirror's regulating loop
.include spice/khold.spice
.include benches/fixture.spice
.param vdd=1.8

vsupply vdd 0 {vdd}
.csparam vdd_level=vdd
vclock clock_source 0 dc {vdd}
rclock clock_source clk 200

iinput 0 iin dc 0
xinput iin 0 input_port
xref iref 0 iref_port
xdut vdd 0 iin iout_pin clk iref 0 0 0 0 0 vdd 0 0 0 0 0 vdd conv_out conv_gate replica_out replica_gate
+ mirror_regulator mirror_gate khold_open
viout iout_pin iout 0
xload iout vdd 0 output_load

* probes from Mf's drain to Mc's gate, one in each converter
vprobe conv_out conv_gate dc 0 ac 0
iprobe 0 conv_out dc 0 ac 0
vprobe_replica replica_out replica_gate dc 0 ac 0
iprobe_replica 0 replica_out dc 0 ac 0

* probe from the regulating device's drain to the mirror gates
vprobe_mirror mirror_regulator mirror_gate dc 0 ac 0
iprobe_mirror 0 mirror_regulator dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* track
alter vprobe ac = 1
ac dec 20 1k 10g
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 20 1k 10g
alter iprobe ac = 0
let t = -1/(1-1/(2*(ac1.i(vprobe)*ac2.v(conv_out)-ac1.v(conv_out)*ac2.i(vprobe))+ac1.v(conv_out)+ac2.i(vprobe)))
let re = real(t)
let im = imag(t)
wrdata loop_track.dat re im

alter vprobe_replica ac = 1
ac dec 20 1k 10g
alter vprobe_replica ac = 0
alter iprobe_replica ac = 1
ac dec 20 1k 10g
alter iprobe_replica ac = 0
let t = -1/(1-1/(2*(ac3.i(vprobe_replica)*ac4.v(replica_out)-ac3.v(replica_out)*ac4.i(vprobe_replica))+ac3.v(replica_out)+ac4.i(vprobe_replica)))
let re = real(t)
let im = imag(t)
wrdata replica_track.dat re im

* hold
alter vclock dc = 0
alter vprobe ac = 1
ac dec 20 1k 10g
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 20 1k 10g
alter iprobe ac = 0
let t = -1/(1-1/(2*(ac5.i(vprobe)*ac6.v(conv_out)-ac5.v(conv_out)*ac6.i(vprobe))+ac5.v(conv_out)+ac6.i(vprobe)))
let re = real(t)
let im = imag(t)
wrdata loop_hold.dat re im

alter vprobe_replica ac = 1
ac dec 20 1k 10g
alter vprobe_replica ac = 0
alter iprobe_replica ac = 1
ac dec 20 1k 10g
alter iprobe_replica ac = 0
let t = -1/(1-1/(2*(ac7.i(vprobe_replica)*ac8.v(replica_out)-ac7.v(replica_out)*ac8.i(vprobe_replica))+ac7.v(replica_out)+ac8.i(vprobe_replica)))
let re = real(t)
let im = imag(t)
wrdata replica_hold.dat re im

* mirror loop in hold at zero input, then in track at -60, 0 and +60 uA
alter vprobe_mirror ac = 1
ac dec 20 1k 10g
alter vprobe_mirror ac = 0
alter iprobe_mirror ac = 1
ac dec 20 1k 10g
alter iprobe_mirror ac = 0
let t = -1/(1-1/(2*(ac9.i(vprobe_mirror)*ac10.v(mirror_regulator)-ac9.v(mirror_regulator)*ac10.i(vprobe_mirror))+ac9.v(mirror_regulator)+ac10.i(vprobe_mirror)))
let re = real(t)
let im = imag(t)
wrdata mirror_hold.dat re im

alter vclock dc = $&vdd_level
alter iinput dc = -6e-05
alter vprobe_mirror ac = 1
ac dec 20 1k 10g
alter vprobe_mirror ac = 0
alter iprobe_mirror ac = 1
ac dec 20 1k 10g
alter iprobe_mirror ac = 0
let t = -1/(1-1/(2*(ac11.i(vprobe_mirror)*ac12.v(mirror_regulator)-ac11.v(mirror_regulator)*ac12.i(vprobe_mirror))+ac11.v(mirror_regulator)+ac12.i(vprobe_mirror)))
let re = real(t)
let im = imag(t)
wrdata mirror_negative.dat re im
alter iinput dc = 0
alter vprobe_mirror ac = 1
ac dec 20 1k 10g
alter vprobe_mirror ac = 0
alter iprobe_mirror ac = 1
ac dec 20 1k 10g
alter iprobe_mirror ac = 0
let t = -1/(1-1/(2*(ac13.i(vprobe_mirror)*ac14.v(mirror_regulator)-ac13.v(mirror_regulator)*ac14.i(vprobe_mirror))+ac13.v(mirror_regulator)+ac14.i(vprobe_mirror)))
let re = real(t)
let im = imag(t)
wrdata mirror_zero.dat re im
alter iinput dc = 6e-05
alter vprobe_mirror ac = 1
ac dec 20 1k 10g
alter vprobe_mirror ac = 0
alter iprobe_mirror ac = 1
ac dec 20 1k 10g
alter iprobe_mirror ac = 0
let t = -1/(1-1/(2*(ac15.i(vprobe_mirror)*ac16.v(mirror_regulator)-ac15.v(mirror_regulator)*ac16.i(vprobe_mirror))+ac15.v(mirror_regulator)+ac16.i(vprobe_mirror)))
let re = real(t)
let im = imag(t)
wrdata mirror_positive.dat re im
.endc
.end
