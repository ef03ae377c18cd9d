khold startup: held-sample gain after a supply ramp, +-30 uA alternating each period
.include spice/khold.spice
.include benches/fixture.spice

.param vdd=1.8
vsupply vdd 0 pwl(0 0 100n {vdd})
vclock clock_source 0 pulse(0 {vdd} 0 0.3n 0.3n 24.7n 50n)
rclock clock_source clk 200

* input changes just after the sampling edge, so it has settled before the
* late-hold window that a held sample is read from and before the next track phase
isignal 0 signal pulse(-30u 30u 27n 1n 1n 49n 100n)
vsignal signal iin 0
xinput iin 0 input_port

xref iref 0 iref_port
xdut vdd 0 iin iout_pin clk iref 0 0 0 0 0 vdd 0 0 0 0 0 vdd khold
viout iout_pin iout 0
xload iout vdd 0 output_load

.save v(clk) i(vsignal) i(viout)
.control
* a 0.5 ns step leaves now and then one sampling edge's charge 0.15 % off
tran 0.05n 8u 0 0.25n
let iin = i(vsignal)
let iout = i(viout)
let clk = v(clk)
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata startup.dat clk iin iout
.endc
.end
