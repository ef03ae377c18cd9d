khold sfdr: -6 dBFS at 3/64 of 20 MS/s, 64 held samples
.include spice/khold.spice
.include benches/fixture.spice
.param vdd=1.8

vsupply vdd 0 {vdd}
vclock clock_source 0 pulse({vdd} 0 25n 0.3n 0.3n 24.7n 50n)
rclock clock_source clk 200

* 30 uA peak at 0.9375 MHz
isignal 0 signal sin(0 30u 0.9375meg 0 0 0)
vsignal signal iin 0
xinput iin 0 input_port

xref iref 0 iref_port
xdut vdd 0 iin iout_pin clk iref 0 0 0 0 0 vdd 0 0 0 0 0 vdd khold
viout iout_pin iout 0
xload iout vdd 0 output_load

.save v(clk) i(viout)
.control
tran 0.05n 4.75u 0 0.5n
let iout = i(viout)
let clk = v(clk)
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata sfdr.dat clk iout
.endc
.end
