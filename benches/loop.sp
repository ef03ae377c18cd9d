khold loop: Tian probe in the signal converter's loop, clock held high and then low
.include spice/khold.spice
.include benches/fixture.spice
.param vdd=1.8

vsupply vdd 0 {vdd}
vclock clock_source 0 dc {vdd}
rclock clock_source clk 200

xinput iin 0 input_port
xref iref 0 iref_port
xdut vdd 0 iin iout_pin clk iref 0 0 0 0 0 vdd 0 0 0 0 0 vdd conv_out conv_gate khold_open
viout iout_pin iout 0
xload iout 0 output_load

* probe from Mf's drain to Mc's gate
vprobe conv_out conv_gate dc 0 ac 0
iprobe 0 conv_out dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

alter vprobe ac = 1
ac dec 20 1k 10g
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 20 1k 10g
let t = -1/(1-1/(2*(ac1.i(vprobe)*ac2.v(conv_out)-ac1.v(conv_out)*ac2.i(vprobe))+ac1.v(conv_out)+ac2.i(vprobe)))
let re = real(t)
let im = imag(t)
wrdata loop_track.dat re im

alter vclock dc = 0
alter iprobe ac = 0
alter vprobe ac = 1
ac dec 20 1k 10g
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 20 1k 10g
let t = -1/(1-1/(2*(ac3.i(vprobe)*ac4.v(conv_out)-ac3.v(conv_out)*ac4.i(vprobe))+ac3.v(conv_out)+ac4.i(vprobe)))
let re = real(t)
let im = imag(t)
wrdata loop_hold.dat re im
.endc
.end
