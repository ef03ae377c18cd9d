v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path khold.sym]]/../spice/khold.spice])"
}
V {}
S {}
E {}
L 4 -120 -180 120 -180 {}
L 4 -120 180 120 180 {}
L 4 -120 -180 -120 180 {}
L 4 120 -180 120 180 {}
L 4 0 -200 0 -180 {}
L 4 0 180 0 200 {}
L 4 -140 -160 -120 -160 {}
L 4 120 -160 140 -160 {}
L 4 -140 -130 -120 -130 {}
L 4 -140 -100 -120 -100 {}
L 4 -140 -60 -120 -60 {}
L 4 -140 -40 -120 -40 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 0 -120 0 {}
L 4 -140 20 -120 20 {}
L 4 -140 40 -120 40 {}
L 4 -140 60 -120 60 {}
L 4 -140 80 -120 80 {}
L 4 -140 100 -120 100 {}
L 4 -140 120 -120 120 {}
L 4 -140 140 -120 140 {}
L 4 -140 160 -120 160 {}
B 5 -2.5 -202.5 2.5 -197.5 {name=vdd dir=inout}
B 5 -2.5 197.5 2.5 202.5 {name=vss dir=inout}
B 5 -142.5 -162.5 -137.5 -157.5 {name=iin dir=in}
B 5 137.5 -162.5 142.5 -157.5 {name=iout dir=out}
B 5 -142.5 -132.5 -137.5 -127.5 {name=clk dir=in}
B 5 -142.5 -102.5 -137.5 -97.5 {name=iref dir=in}
B 5 -142.5 -62.5 -137.5 -57.5 {name=gain0 dir=in}
B 5 -142.5 -42.5 -137.5 -37.5 {name=gain1 dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=gain2 dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=gain3 dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=gain4 dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=gain5 dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=offset0 dir=in}
B 5 -142.5 77.5 -137.5 82.5 {name=offset1 dir=in}
B 5 -142.5 97.5 -137.5 102.5 {name=offset2 dir=in}
B 5 -142.5 117.5 -137.5 122.5 {name=offset3 dir=in}
B 5 -142.5 137.5 -137.5 142.5 {name=offset4 dir=in}
B 5 -142.5 157.5 -137.5 162.5 {name=offset5 dir=in}
T {vdd} 0 -176 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 162 0 0 0.2 0.2 {hcenter=true}
T {iin} -115 -164 0 0 0.2 0.2 {}
T {iout} 115 -164 0 1 0.2 0.2 {}
T {clk} -115 -134 0 0 0.2 0.2 {}
T {iref} -115 -104 0 0 0.2 0.2 {}
T {gain0} -115 -64 0 0 0.2 0.2 {}
T {gain1} -115 -44 0 0 0.2 0.2 {}
T {gain2} -115 -24 0 0 0.2 0.2 {}
T {gain3} -115 -4 0 0 0.2 0.2 {}
T {gain4} -115 16 0 0 0.2 0.2 {}
T {gain5} -115 36 0 0 0.2 0.2 {}
T {offset0} -115 56 0 0 0.2 0.2 {}
T {offset1} -115 76 0 0 0.2 0.2 {}
T {offset2} -115 96 0 0 0.2 0.2 {}
T {offset3} -115 116 0 0 0.2 0.2 {}
T {offset4} -115 136 0 0 0.2 0.2 {}
T {offset5} -115 156 0 0 0.2 0.2 {}
T {@symname} 0 -30 0 0 0.4 0.4 {hcenter=true}
T {@name} 125 -200 0 0 0.2 0.2 {}
