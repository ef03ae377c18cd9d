v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {khold.sym} 0 0 0 0 {name=xkhold}
C {lab_pin.sym} 0 -200 1 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 200 1 1 {name=l2 lab=vss}
C {lab_pin.sym} -140 -160 0 0 {name=l3 lab=iin}
C {lab_pin.sym} 140 -160 0 1 {name=l4 lab=iout}
C {lab_pin.sym} -140 -130 0 0 {name=l5 lab=clk}
C {lab_pin.sym} -140 -100 0 0 {name=l6 lab=iref}
C {lab_pin.sym} -140 -60 0 0 {name=l7 lab=gain0}
C {lab_pin.sym} -140 -40 0 0 {name=l8 lab=gain1}
C {lab_pin.sym} -140 -20 0 0 {name=l9 lab=gain2}
C {lab_pin.sym} -140 0 0 0 {name=l10 lab=gain3}
C {lab_pin.sym} -140 20 0 0 {name=l11 lab=gain4}
C {lab_pin.sym} -140 40 0 0 {name=l12 lab=gain5}
C {lab_pin.sym} -140 60 0 0 {name=l13 lab=offset0}
C {lab_pin.sym} -140 80 0 0 {name=l14 lab=offset1}
C {lab_pin.sym} -140 100 0 0 {name=l15 lab=offset2}
C {lab_pin.sym} -140 120 0 0 {name=l16 lab=offset3}
C {lab_pin.sym} -140 140 0 0 {name=l17 lab=offset4}
C {lab_pin.sym} -140 160 0 0 {name=l18 lab=offset5}
