khold power: supply power over ten clock cycles, zero input, mid-code trims
.include spice/khold.spice
.include benches/fixture.spice
.param vdd=1.8

vsupply vdd 0 {vdd}
vclock clock_source 0 pulse({vdd} 0 25n 0.3n 0.3n 24.7n 50n)
rclock clock_source clk 200

xinput iin 0 input_port
xref iref 0 iref_port
xdut vdd 0 iin iout_pin clk iref 0 0 0 0 0 vdd 0 0 0 0 0 vdd khold
viout iout_pin iout 0
xload iout vdd 0 output_load

.save i(vsupply) v(iin)
.tran 0.05n 1u 0 0.5n
.meas tran supply_a avg i(vsupply) from=500n to=1u
.meas tran p_mw param='-supply_a*vdd*1e3'
.meas tran iin_v avg v(iin) from=500n to=1u
.end
