v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -280 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -260 0 0 {name=p3 lab=clk}
C {opin.sym} -200 -240 0 0 {name=p4 lab=track}
C {opin.sym} -200 -220 0 0 {name=p5 lab=track_b}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MPIN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=clk_b}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=vdd}
T {cin about 4 fF} 50 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MNIN L=0.15 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=clk_b}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=MPPB L=0.15 W=9 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 280 -100 0 0 {name=l10 lab=clk_b}
C {lab_pin.sym} 320 -70 0 1 {name=l11 lab=drive_b}
C {lab_pin.sym} 320 -100 0 1 {name=l12 lab=vdd}
T {fan-out 2} 350 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MNPB L=0.15 W=3.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l13 lab=drive_b}
C {lab_pin.sym} 280 100 0 0 {name=l14 lab=clk_b}
C {lab_pin.sym} 320 130 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 320 100 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=MPB L=0.15 W=96 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 580 -100 0 0 {name=l18 lab=drive_b}
C {lab_pin.sym} 620 -70 0 1 {name=l19 lab=track_b}
C {lab_pin.sym} 620 -100 0 1 {name=l20 lab=vdd}
T {fast rise, so the charge split at the sampling edge moves less with supply and temperature} 650 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MNB L=0.15 W=7 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l21 lab=track_b}
C {lab_pin.sym} 580 100 0 0 {name=l22 lab=drive_b}
C {lab_pin.sym} 620 130 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 620 100 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 -100 0 0 {name=MPG L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -130 0 1 {name=l25 lab=clk_b}
C {lab_pin.sym} 880 -100 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 920 -70 0 1 {name=l27 lab=drive_t}
C {lab_pin.sym} 920 -100 0 1 {name=l28 lab=vdd}
T {wide, small delay share} 950 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=MNG L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l29 lab=drive_t}
C {lab_pin.sym} 880 100 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 920 130 0 1 {name=l31 lab=clk_b}
C {lab_pin.sym} 920 100 0 1 {name=l32 lab=vss}
T {wide, small delay share} 950 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -100 0 0 {name=MPT L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1180 -100 0 0 {name=l34 lab=drive_t}
C {lab_pin.sym} 1220 -70 0 1 {name=l35 lab=track}
C {lab_pin.sym} 1220 -100 0 1 {name=l36 lab=vdd}
T {track rise into the dummies' gates} 1250 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=MNT L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=l37 lab=track}
C {lab_pin.sym} 1180 100 0 0 {name=l38 lab=drive_t}
C {lab_pin.sym} 1220 130 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1220 100 0 1 {name=l40 lab=vss}
T {starts the fall, NMOS halves off} 1250 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=MNX L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 70 0 1 {name=l45 lab=track}
C {lab_pin.sym} 1480 100 0 0 {name=l46 lab=track_b}
C {lab_pin.sym} 1520 130 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1520 100 0 1 {name=l48 lab=vss}
T {finishes the fall after track_b rises} 1550 80 0 0 0.2 0.2 {}
T {MNT starts the fall of track at the sampling edge, so the NMOS halves are off before track_b rises and the PMOS halves open. MNX finishes the fall once track_b is up, so the dummies turn on only after the PMOS halves are off and take their charge from the hold nodes.} 0 220 0 0 0.25 0.25 {}
T {MNT sets how far track has fallen when track_b crosses: track must be below the hold node plus the NMOS threshold (about 1.6 V at 1.9 V) and still above the hold node less the PMOS threshold (about 0.65 V), at every corner.} 0 250 0 0 0.25 0.25 {}
