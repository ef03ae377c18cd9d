khold gm drift: gm of Mc and M1 in the whole macro, track mode, zero input, mid-code trims
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/cells/converter.spice
.include build/cells/sample_core.spice
.include build/cells/output_mirror.spice
.include build/cells/trim_dac.spice
.include build/cells/bias.spice
.include build/cells/clock_driver.spice
.include spice/khold.spice
.include benches/fixture.spice
.param vdd=1.8

vsupply vdd 0 {vdd}
vclock clock_source 0 dc {vdd}
rclock clock_source clk 200
xinput iin 0 input_port
xref iref 0 iref_port
xdut vdd 0 iin iout_pin clk iref 0 0 0 0 0 vdd 0 0 0 0 0 vdd khold
viout iout_pin iout 0
xload iout 0 output_load

.control
op
let ratio = @m.xdut.xopen.xcore.xm1.msky130_fd_pr__nfet_01v8[gm] / @m.xdut.xopen.xsignal.xmc.msky130_fd_pr__nfet_01v8[gm]
let vin = v(iin)
echo row $&ratio $&vin
.endc
.end
