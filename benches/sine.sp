khold sine: full-scale 1 MHz, 20 MS/s, from a supply ramp
.include spice/khold.spice
.include benches/fixture.spice

.param vdd=1.8
vsupply vdd 0 pwl(0 0 100n {vdd})
vclock clock_source 0 pulse(0 {vdd} 0 0.3n 0.3n 24.7n 50n)
rclock clock_source clk 200

* input sine, positive into iin
isignal 0 signal sin(0 60u 1meg 0 0 0)
vsignal signal iin 0
xinput iin 0 input_port

xref iref 0 iref_port
xdut vdd 0 iin iout_pin clk iref 0 0 0 0 0 vdd 0 0 0 0 0 vdd khold
viout iout_pin iout 0
xload iout vdd 0 output_load

.save v(clk) i(vsignal) i(viout)
.control
* the post reads from 1.5 us, after the tail gate's start-up settling (startup
* row, 1.3 us at most)
tran 0.05n 3.6u 0 0.5n
let iin = i(vsignal)
let iout = i(viout)
let clk = v(clk)
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata sine.dat clk iin iout
.endc
.end
