.subckt khold vdd vss iin iout clk iref gain0 gain1 gain2 gain3 gain4 gain5
+ offset0 offset1 offset2 offset3 offset4 offset5
xopen vdd vss iin iout clk iref gain0 gain1 gain2 gain3 gain4 gain5
+ offset0 offset1 offset2 offset3 offset4 offset5 sense sense replica replica mirror_gate mirror_gate khold_open
cwsense sense vss 20f
.ends khold

* both converters' loops are open, between conv_out and conv_gate and between
* replica_out and replica_gate, and so is the output mirror's regulating loop,
* between mirror_regulator and mirror_gate, for the loop bench
.subckt khold_open vdd vss iin iout clk iref gain0 gain1 gain2 gain3 gain4 gain5
+ offset0 offset1 offset2 offset3 offset4 offset5 conv_out conv_gate replica_out replica_gate
+ mirror_regulator mirror_gate

* converters
* both converters hang on one gate line, so the reference's noise is common mode at the pair
xsignal vdd vss iin conv_out conv_gate ref_converter converter
xreplica vdd vss replica_in replica_out replica_gate ref_converter converter

* switches, hold capacitors and pair
xcore vdd vss conv_gate replica_gate track track_b tail drain1 iout vcasn sample_core
xmirror vdd vss drain1 iout vcasp mirror_gate mirror_regulator output_mirror

* trims
xgain vdd vss gain0 gain1 gain2 gain3 gain4 gain5 tail ref_gain trim_dac
xoffset vdd vss offset0 offset1 offset2 offset3 offset4 offset5 iout ref_offset trim_dac

xbias vdd vss iref tail ref_converter ref_converter ref_gain ref_offset iout vcasn vcasp mirror_regulator bias
xclock vdd vss clk track track_b clock_driver

* wire estimates from the floorplan sketch, 0.2 fF per um of route and 10 fF at the least
cwin iin vss 10f
cwreplica_in replica_in vss 10f
cwreplica replica_gate vss 20f
cwtrack track vss 30f
cwtrack_b track_b vss 30f
cwclk clk vss 10f
cwtail tail vss 16f
cwdrain1 drain1 vss 12f
cwiout iout vss 30f
cwvcasn vcasn vss 20f
cwvcasp vcasp vss 10f
cwmirror_regulator mirror_regulator vss 10f
cwref_converter ref_converter vss 40f
cwref_gain ref_gain vss 20f
cwref_offset ref_offset vss 20f
cwiref iref vss 10f
cwgain0 gain0 vss 20f
cwgain1 gain1 vss 20f
cwgain2 gain2 vss 20f
cwgain3 gain3 vss 20f
cwgain4 gain4 vss 20f
cwgain5 gain5 vss 20f
cwoffset0 offset0 vss 20f
cwoffset1 offset1 vss 20f
cwoffset2 offset2 vss 20f
cwoffset3 offset3 vss 20f
cwoffset4 offset4 vss 20f
cwoffset5 offset5 vss 20f
.ends khold_open
