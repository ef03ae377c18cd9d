khold vcasp sweep: margins of the output mirror's M1 and M3 over a forced vcasp, track mode, mid-code trims
* vcasp.tcl adds the corner header. vcasp is forced through rforce, which the first run opens
.include build/cells/converter.spice
.include build/cells/sample_core.spice
.include build/cells/output_mirror.spice
.include build/cells/trim_dac.spice
.include build/cells/bias.spice
.include build/cells/clock_driver.spice
.include spice/khold.spice
.include benches/fixture.spice
.param input=0 rforce=1e-3

vsupply vdd 0 {vdd}
vclock clock_source 0 dc {vdd}
rclock clock_source clk 200

iinput 0 iin {input}
xinput iin 0 input_port
xref iref 0 iref_port
xdut vdd 0 iin iout_pin clk iref 0 0 0 0 0 vdd 0 0 0 0 0 vdd khold
viout iout_pin iout 0
xload iout vdd 0 output_load

* slow enough to be a chain of operating points
vforce force 0 pwl(0 0.3 400u 1.5)
rforce force xdut.xopen.vcasp {rforce}

.control
set m1 = @m.xdut.xopen.xmirror.xm1.msky130_fd_pr__pfet_01v8
set m3 = @m.xdut.xopen.xmirror.xm3.msky130_fd_pr__pfet_01v8_lvt

* the bias point, with the forcing source cut off
alterparam rforce = 1e12
reset
op
let bias_vcasp = v(xdut.xopen.vcasp)
echo bias $&bias_vcasp

alterparam rforce = 1e-3
set wr_singlescale
foreach input -60u 0 60u
  alterparam input = $input
  reset
  save v(xdut.xopen.vcasp) {$m1}[vds] {$m1}[vdsat] {$m3}[vds] {$m3}[vdsat]
  tran 1u 400u 0 1u
  wrdata vcasp_{$input}.dat v(xdut.xopen.vcasp) {$m1}[vds] {$m1}[vdsat] {$m3}[vds] {$m3}[vdsat]
end
.endc
.end
