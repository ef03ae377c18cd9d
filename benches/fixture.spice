* testbench ports around the macro

* common-gate load with a standing sink, as the adc's input. a diode-connected
* replica at the same current, its source at vdd/2, sets the gate, so that the
* pin sits at mid-rail with zero output current
.subckt output_load pin vdd vss
* own supply at vdd, so the macro's supply current leaves the load out
esupply supply vss vdd vss 1
xcg supply bias pin vss sky130_fd_pr__nfet_01v8 L=0.5 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0
isink pin vss 150u
xrep bias bias mid vss sky130_fd_pr__nfet_01v8 L=0.5 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0
irep supply bias 150u
emid mid vss vdd vss 0.5
.ends output_load

* source impedance of the input current
.subckt input_port pin vss
rsource pin mid 100k
vmid mid vss 0.9
csource pin vss 1p
.ends input_port

* chip reference: 50 uA drawn out of iref
.subckt iref_port pin vss
isink pin vss 50u
rshunt pin vss 10meg
.ends iref_port
