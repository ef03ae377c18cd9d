khold step: full-scale steps placed in hold, acquired in the next track phase
.include spice/khold.spice
.include benches/fixture.spice
.param vdd=1.8

vsupply vdd 0 {vdd}
vclock clock_source 0 pulse({vdd} 0 25n 0.3n 0.3n 24.7n 50n)
rclock clock_source clk 200

* -60 to +60 uA and back, first with edges ending at the start of a track
* phase (150 and 1200 ns), then 14 ns before one (2250 and 3300 ns);
* each level is held past the end of a track phase 1 us later, where its
* settled value is read
isignal 0 signal pwl(0 -60u 149n -60u 150n 60u 1199n 60u 1200n -60u
+ 2235n -60u 2236n 60u 3285n 60u 3286n -60u)
vsignal signal iin 0
xinput iin 0 input_port

xref iref 0 iref_port
xdut vdd 0 iin iout_pin clk iref 0 0 0 0 0 vdd 0 0 0 0 0 vdd khold
viout iout_pin iout 0
xload iout vdd 0 output_load

.save v(clk) i(viout) i(vsignal)
* bias lines that a step kicks
.save v(xdut.xopen.xbias.vgt) v(xdut.xopen.vcasn) v(xdut.xopen.vcasp) v(xdut.mirror_gate) v(xdut.xopen.xsignal.casc)

.control
tran 0.02n 4340n 0 0.1n
let iout = i(viout)
let clk = v(clk)
let input = i(vsignal)
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata step.dat clk input iout
let tail_gate = v(xdut.xopen.xbias.vgt)
let vcasn = v(xdut.xopen.vcasn)
let vcasp = v(xdut.xopen.vcasp)
let mirror_gate = v(xdut.mirror_gate)
let casc = v(xdut.xopen.xsignal.casc)
wrdata lines.dat tail_gate vcasn vcasp mirror_gate casc
.endc
.end
