v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 -360 0 0 {name=p3 lab=in_signal}
C {iopin.sym} -200 -340 0 0 {name=p4 lab=in_replica}
C {ipin.sym} -200 -320 0 0 {name=p5 lab=track}
C {ipin.sym} -200 -300 0 0 {name=p6 lab=track_b}
C {iopin.sym} -200 -280 0 0 {name=p7 lab=tail}
C {iopin.sym} -200 -260 0 0 {name=p8 lab=drain1}
C {iopin.sym} -200 -240 0 0 {name=p9 lab=drain2}
C {iopin.sym} -200 -220 0 0 {name=p10 lab=vcasn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 100 0 0 {name=Sps L=0.35 W=120 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l1 sel=true lab=in_signal}
C {lab_pin.sym} 220 130 0 1 {name=l2 sel=true lab=hold_signal}
C {lab_pin.sym} 180 100 0 0 {name=l3 sel=true lab=track_b}
C {lab_pin.sym} 220 100 0 1 {name=l4 sel=true lab=vdd}
T {carries conduction, ron near 100 ohm} 240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 100 0 0 {name=Sns L=0.35 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 70 0 1 {name=l5 sel=true lab=in_signal}
C {lab_pin.sym} 480 130 0 1 {name=l6 sel=true lab=hold_signal}
C {lab_pin.sym} 440 100 0 0 {name=l7 sel=true lab=track}
C {lab_pin.sym} 480 100 0 1 {name=l8 sel=true lab=vss}
T {5 um at most, off at 1.7 V} 500 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 100 0 0 {name=Spr L=0.35 W=120 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 70 0 1 {name=l11 sel=true lab=in_replica}
C {lab_pin.sym} 1000 130 0 1 {name=l12 sel=true lab=hold_replica}
C {lab_pin.sym} 960 100 0 0 {name=l13 sel=true lab=track_b}
C {lab_pin.sym} 1000 100 0 1 {name=l14 sel=true lab=vdd}
T {matches signal switch} 1020 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 100 0 0 {name=Snr L=0.35 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 70 0 1 {name=l15 sel=true lab=in_replica}
C {lab_pin.sym} 1260 130 0 1 {name=l16 sel=true lab=hold_replica}
C {lab_pin.sym} 1220 100 0 0 {name=l17 sel=true lab=track}
C {lab_pin.sym} 1260 100 0 1 {name=l18 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 100 0 0 {name=Sds L=0.35 W=60 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 70 0 1 {name=l81 sel=true lab=hold_signal}
C {lab_pin.sym} 740 130 0 1 {name=l82 sel=true lab=hold_signal}
C {lab_pin.sym} 700 100 0 0 {name=l83 sel=true lab=track}
C {lab_pin.sym} 740 100 0 1 {name=l84 sel=true lab=vdd}
T {dummy, half the switch, cancels the hold side's share of its channel charge so the pedestal has no common-mode part} 760 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 100 0 0 {name=Sdr L=0.35 W=60 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 70 0 1 {name=l85 sel=true lab=hold_replica}
C {lab_pin.sym} 1520 130 0 1 {name=l86 sel=true lab=hold_replica}
C {lab_pin.sym} 1480 100 0 0 {name=l87 sel=true lab=track}
C {lab_pin.sym} 1520 100 0 1 {name=l88 sel=true lab=vdd}
T {matches signal dummy} 1540 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 300 0 0 {name=M1 L=2 W=51.6 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 270 0 1 {name=l21 sel=true lab=d1}
C {lab_pin.sym} 480 330 0 1 {name=l22 sel=true lab=tail}
C {lab_pin.sym} 440 300 0 0 {name=l23 sel=true lab=hold_signal}
C {lab_pin.sym} 480 300 0 1 {name=l24 sel=true lab=vss}
T {in Mc's bin (l 2, 4.3 um fingers as Mc's), where the gm ratio bends least; width sets mid-code hold gain near unity with the dummies, four units of three fingers} 500 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 300 0 0 {name=M2 L=2 W=51.6 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 270 0 1 {name=l25 sel=true lab=d2}
C {lab_pin.sym} 740 330 0 1 {name=l26 sel=true lab=tail}
C {lab_pin.sym} 700 300 0 0 {name=l27 sel=true lab=hold_replica}
C {lab_pin.sym} 740 300 0 1 {name=l28 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 300 0 0 {name=Mc1 L=0.5 W=480 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 270 0 1 {name=l29 sel=true lab=drain1}
C {lab_pin.sym} 1000 330 0 1 {name=l30 sel=true lab=d1}
C {lab_pin.sym} 960 300 0 0 {name=l31 sel=true lab=vcasn}
C {lab_pin.sym} 1000 300 0 1 {name=l32 sel=true lab=vss}
T {20 um fingers for low vdsat with iout at mid-rail, lvt keeps vcasn off vdd} 1020 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 300 0 0 {name=Mc2 L=0.5 W=480 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 270 0 1 {name=l33 sel=true lab=drain2}
C {lab_pin.sym} 1260 330 0 1 {name=l34 sel=true lab=d2}
C {lab_pin.sym} 1220 300 0 0 {name=l35 sel=true lab=vcasn}
C {lab_pin.sym} 1260 300 0 1 {name=l36 sel=true lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 700 0 0 {name=Chs1 model=cap_mim_m3_1 W=10.86 L=10.86 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 670 0 1 {name=l45 sel=true lab=hold_signal}
C {lab_pin.sym} 200 730 0 1 {name=l46 sel=true lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 700 0 0 {name=Chs2 model=cap_mim_m3_1 W=10.86 L=10.86 MF=1 spiceprefix=X}
C {lab_pin.sym} 320 670 0 1 {name=l47 sel=true lab=hold_signal}
C {lab_pin.sym} 320 730 0 1 {name=l48 sel=true lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 700 0 0 {name=Chs3 model=cap_mim_m3_1 W=10.86 L=10.86 MF=1 spiceprefix=X}
C {lab_pin.sym} 440 670 0 1 {name=l49 sel=true lab=hold_signal}
C {lab_pin.sym} 440 730 0 1 {name=l50 sel=true lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 700 0 0 {name=Chs4 model=cap_mim_m3_1 W=10.86 L=10.86 MF=1 spiceprefix=X}
C {lab_pin.sym} 560 670 0 1 {name=l51 sel=true lab=hold_signal}
C {lab_pin.sym} 560 730 0 1 {name=l52 sel=true lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 700 0 0 {name=Chs5 model=cap_mim_m3_1 W=10.86 L=10.86 MF=1 spiceprefix=X}
C {lab_pin.sym} 680 670 0 1 {name=l53 sel=true lab=hold_signal}
C {lab_pin.sym} 680 730 0 1 {name=l54 sel=true lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 700 0 0 {name=Chs6 model=cap_mim_m3_1 W=10.86 L=10.86 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 670 0 1 {name=l55 sel=true lab=hold_signal}
C {lab_pin.sym} 800 730 0 1 {name=l56 sel=true lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 700 0 0 {name=Chs7 model=cap_mim_m3_1 W=10.86 L=10.86 MF=1 spiceprefix=X}
C {lab_pin.sym} 920 670 0 1 {name=l57 sel=true lab=hold_signal}
C {lab_pin.sym} 920 730 0 1 {name=l58 sel=true lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 700 0 0 {name=Chs8 model=cap_mim_m3_1 W=10.86 L=10.86 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 670 0 1 {name=l59 sel=true lab=hold_signal}
C {lab_pin.sym} 1040 730 0 1 {name=l60 sel=true lab=vss}
T {1.9 pF as eight 10.86 um units, 3 pF with the pair gate} 1160 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 900 0 0 {name=Chr1 model=cap_mim_m3_1 W=10.86 L=10.86 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 870 0 1 {name=l61 sel=true lab=hold_replica}
C {lab_pin.sym} 200 930 0 1 {name=l62 sel=true lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 900 0 0 {name=Chr2 model=cap_mim_m3_1 W=10.86 L=10.86 MF=1 spiceprefix=X}
C {lab_pin.sym} 320 870 0 1 {name=l63 sel=true lab=hold_replica}
C {lab_pin.sym} 320 930 0 1 {name=l64 sel=true lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 900 0 0 {name=Chr3 model=cap_mim_m3_1 W=10.86 L=10.86 MF=1 spiceprefix=X}
C {lab_pin.sym} 440 870 0 1 {name=l65 sel=true lab=hold_replica}
C {lab_pin.sym} 440 930 0 1 {name=l66 sel=true lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 900 0 0 {name=Chr4 model=cap_mim_m3_1 W=10.86 L=10.86 MF=1 spiceprefix=X}
C {lab_pin.sym} 560 870 0 1 {name=l67 sel=true lab=hold_replica}
C {lab_pin.sym} 560 930 0 1 {name=l68 sel=true lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 900 0 0 {name=Chr5 model=cap_mim_m3_1 W=10.86 L=10.86 MF=1 spiceprefix=X}
C {lab_pin.sym} 680 870 0 1 {name=l69 sel=true lab=hold_replica}
C {lab_pin.sym} 680 930 0 1 {name=l70 sel=true lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 900 0 0 {name=Chr6 model=cap_mim_m3_1 W=10.86 L=10.86 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 870 0 1 {name=l71 sel=true lab=hold_replica}
C {lab_pin.sym} 800 930 0 1 {name=l72 sel=true lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 900 0 0 {name=Chr7 model=cap_mim_m3_1 W=10.86 L=10.86 MF=1 spiceprefix=X}
C {lab_pin.sym} 920 870 0 1 {name=l73 sel=true lab=hold_replica}
C {lab_pin.sym} 920 930 0 1 {name=l74 sel=true lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 900 0 0 {name=Chr8 model=cap_mim_m3_1 W=10.86 L=10.86 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 870 0 1 {name=l75 sel=true lab=hold_replica}
C {lab_pin.sym} 1040 930 0 1 {name=l76 sel=true lab=vss}
T {1.9 pF as eight 10.86 um units, 3 pF with the pair gate} 1160 940 0 0 0.2 0.2 {}
