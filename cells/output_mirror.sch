v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 -360 0 0 {name=p3 lab=drain1}
C {iopin.sym} -200 -340 0 0 {name=p4 lab=drain2}
C {ipin.sym} -200 -320 0 0 {name=p5 lab=vcasp}
C {iopin.sym} -200 -300 0 0 {name=p6 lab=gate}
C {iopin.sym} -200 -280 0 0 {name=p7 lab=regulator}
C {sky130_fd_pr/res_high_po.sym} 200 -100 0 0 {name=R1 W=8.2 L=7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -130 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 200 -70 0 1 {name=l2 lab=source_a}
C {lab_pin.sym} 180 -100 0 0 {name=l3 lab=vdd}
T {about 330 ohm in four times the old area, for the offset drift. More would starve M1 at ss and 0 C} 330 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M1 L=0.5 W=160 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l4 lab=source_a}
C {lab_pin.sym} 220 30 0 1 {name=l5 lab=cascode_a}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=gate}
C {lab_pin.sym} 220 0 0 1 {name=l7 lab=vdd}
T {standard vt puts the gate low enough for the regulating device, with half the lvt mismatch. Short l keeps the gate node small for the loop} 330 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 200 0 0 {name=M3 L=0.5 W=1200 nf=120 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l8 lab=cascode_a}
C {lab_pin.sym} 220 230 0 1 {name=l9 lab=drain1}
C {lab_pin.sym} 180 200 0 0 {name=l10 lab=vcasp}
C {lab_pin.sym} 220 200 0 1 {name=l11 lab=vdd}
T {vdsat about 0.1 V} 330 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=MR L=0.5 W=96 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l12 lab=drain1}
C {lab_pin.sym} 220 430 0 1 {name=l13 lab=regulator}
C {lab_pin.sym} 180 400 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 220 400 0 1 {name=l15 lab=drain1}
T {holds drain1 at its own vsg, about 0.97 V at 85 C. Own well, so the supply does not move it} 330 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 -100 0 0 {name=R2 W=8.2 L=7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 -130 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 700 -70 0 1 {name=l17 lab=source_b}
C {lab_pin.sym} 680 -100 0 0 {name=l18 lab=vdd}
T {matched to R1} 830 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=M2 L=0.5 W=160 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l19 lab=source_b}
C {lab_pin.sym} 720 30 0 1 {name=l20 lab=cascode_b}
C {lab_pin.sym} 680 0 0 0 {name=l21 lab=gate}
C {lab_pin.sym} 720 0 0 1 {name=l22 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 200 0 0 {name=M4 L=0.5 W=1200 nf=120 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 170 0 1 {name=l23 lab=cascode_b}
C {lab_pin.sym} 720 230 0 1 {name=l24 lab=drain2}
C {lab_pin.sym} 680 200 0 0 {name=l25 lab=vcasp}
C {lab_pin.sym} 720 200 0 1 {name=l26 lab=vdd}
T {resistors sit in the n-well, so their body is vdd} 200 -200 0 0 0.2 0.2 {}
T {the 72 uA sunk from the regulator flows through M1 as well, and the bias cell takes it back out of drain2} 200 500 0 0 0.2 0.2 {}
T {regulator and gate are joined one level up, where the loop bench opens them} 200 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 400 0 0 {name=CC model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 370 0 1 {name=l90 lab=drain1}
C {lab_pin.sym} 600 430 0 1 {name=l91 lab=regulator}
T {about 1.6 pF across the regulating device lifts the loop margin from 20 to 53 deg or more. Larger slows acquisition} 730 390 0 0 0.2 0.2 {}
