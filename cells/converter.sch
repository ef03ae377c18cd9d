v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 -360 0 0 {name=p3 lab=in}
C {iopin.sym} -200 -340 0 0 {name=p4 lab=out}
C {iopin.sym} -200 -320 0 0 {name=p5 lab=gate}
C {iopin.sym} -200 -300 0 0 {name=p6 lab=ref}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 100 0 0 {name=Mr1 L=2 W=80 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l1 sel=true lab=vdd}
C {lab_pin.sym} 220 130 0 1 {name=l2 sel=true lab=x1}
C {lab_pin.sym} 180 100 0 0 {name=l3 sel=true lab=ref}
C {lab_pin.sym} 220 100 0 1 {name=l4 sel=true lab=vdd}
T {2 units, 50 uA, shared with the replica} 240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 100 0 0 {name=Mr2 L=1 W=80 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 70 0 1 {name=l5 sel=true lab=x1}
C {lab_pin.sym} 480 130 0 1 {name=l6 sel=true lab=ref}
C {lab_pin.sym} 440 100 0 0 {name=l7 sel=true lab=casc}
C {lab_pin.sym} 480 100 0 1 {name=l8 sel=true lab=vdd}
T {cascode} 500 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 100 0 0 {name=Cf L=4 W=48 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 70 0 1 {name=l9 sel=true lab=vdd}
C {lab_pin.sym} 740 130 0 1 {name=l10 sel=true lab=vdd}
C {lab_pin.sym} 700 100 0 0 {name=l11 sel=true lab=ref}
C {lab_pin.sym} 740 100 0 1 {name=l12 sel=true lab=vdd}
T {mos cap on the shared gate line} 760 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 100 0 0 {name=Mb1 L=2 W=720 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 70 0 1 {name=l13 sel=true lab=vdd}
C {lab_pin.sym} 1000 130 0 1 {name=l14 sel=true lab=y1}
C {lab_pin.sym} 960 100 0 0 {name=l15 sel=true lab=ref}
C {lab_pin.sym} 1000 100 0 1 {name=l16 sel=true lab=vdd}
T {Ib 450 uA, 18 units of 40/2, area for offset} 1020 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 100 0 0 {name=Mb2 L=1 W=720 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 70 0 1 {name=l17 sel=true lab=y1}
C {lab_pin.sym} 1260 130 0 1 {name=l18 sel=true lab=out}
C {lab_pin.sym} 1220 100 0 0 {name=l19 sel=true lab=casc}
C {lab_pin.sym} 1260 100 0 1 {name=l20 sel=true lab=vdd}
T {Ib cascode, l 1 and 40 um fingers for output resistance} 1280 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 300 0 0 {name=Me1 L=2 W=240 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l21 sel=true lab=vdd}
C {lab_pin.sym} 220 330 0 1 {name=l22 sel=true lab=y2}
C {lab_pin.sym} 180 300 0 0 {name=l23 sel=true lab=ref}
C {lab_pin.sym} 220 300 0 1 {name=l24 sel=true lab=vdd}
T {Ie - Ib, 6 units} 240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 300 0 0 {name=Me2 L=1 W=240 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 270 0 1 {name=l25 sel=true lab=y2}
C {lab_pin.sym} 480 330 0 1 {name=l26 sel=true lab=in}
C {lab_pin.sym} 440 300 0 0 {name=l27 sel=true lab=casc}
C {lab_pin.sym} 480 300 0 1 {name=l28 sel=true lab=vdd}
T {cascode} 500 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 300 0 0 {name=Mv L=2 W=80 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 270 0 1 {name=l29 sel=true lab=vdd}
C {lab_pin.sym} 740 330 0 1 {name=l30 sel=true lab=vb}
C {lab_pin.sym} 700 300 0 0 {name=l31 sel=true lab=ref}
C {lab_pin.sym} 740 300 0 1 {name=l32 sel=true lab=vdd}
T {2 units, no cascode for headroom} 760 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 300 0 0 {name=Mfr L=0.5 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 270 0 1 {name=l33 sel=true lab=vb}
C {lab_pin.sym} 1000 330 0 1 {name=l34 sel=true lab=xb}
C {lab_pin.sym} 960 300 0 0 {name=l35 sel=true lab=vb}
C {lab_pin.sym} 1000 300 0 1 {name=l36 sel=true lab=vss}
T {Mf replica at 50 uA} 1020 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 300 0 0 {name=Mb L=2 W=7.58 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 270 0 1 {name=l37 sel=true lab=xb}
C {lab_pin.sym} 1260 330 0 1 {name=l38 sel=true lab=vss}
C {lab_pin.sym} 1220 300 0 0 {name=l39 sel=true lab=xb}
C {lab_pin.sym} 1260 300 0 1 {name=l40 sel=true lab=vss}
T {Mc copy at a third of its density, in about 0.25 V below out} 1280 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=Cb L=4 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 470 0 1 {name=l41 sel=true lab=vss}
C {lab_pin.sym} 220 530 0 1 {name=l42 sel=true lab=vss}
C {lab_pin.sym} 180 500 0 0 {name=l43 sel=true lab=vb}
C {lab_pin.sym} 220 500 0 1 {name=l44 sel=true lab=vss}
T {holds vb against Mf gate charge} 240 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 500 0 0 {name=Mcb L=1.2 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 470 0 1 {name=l45 sel=true lab=vdd}
C {lab_pin.sym} 480 530 0 1 {name=l46 sel=true lab=casc}
C {lab_pin.sym} 440 500 0 0 {name=l47 sel=true lab=casc}
C {lab_pin.sym} 480 500 0 1 {name=l48 sel=true lab=vdd}
T {diode, splits 0.6 V between Mb1 and Mb2. 100 uA keeps casc stiff against the kick from out through Mb2} 500 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 500 0 0 {name=Msk L=2 W=15.16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 470 0 1 {name=l49 sel=true lab=casc}
C {lab_pin.sym} 740 530 0 1 {name=l50 sel=true lab=vss}
C {lab_pin.sym} 700 500 0 0 {name=l51 sel=true lab=xb}
C {lab_pin.sym} 740 500 0 1 {name=l52 sel=true lab=vss}
T {100 uA from Mb} 760 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 500 0 0 {name=Mf L=0.5 W=144 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 470 0 1 {name=l53 sel=true lab=out}
C {lab_pin.sym} 1000 530 0 1 {name=l54 sel=true lab=in}
C {lab_pin.sym} 960 500 0 0 {name=l55 sel=true lab=vb}
C {lab_pin.sym} 1000 500 0 1 {name=l56 sel=true lab=vss}
T {Ib, gm for hold-mode margin} 1020 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 500 0 0 {name=Mc L=2 W=30 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 470 0 1 {name=l57 sel=true lab=in}
C {lab_pin.sym} 1260 530 0 1 {name=l58 sel=true lab=vss}
C {lab_pin.sym} 1220 500 0 0 {name=l59 sel=true lab=gate}
C {lab_pin.sym} 1260 500 0 1 {name=l60 sel=true lab=vss}
T {600 uA, vov 0.5, l and finger width from the sweep} 1280 540 0 0 0.2 0.2 {}
C {capa.sym} 200 700 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 670 0 1 {name=l61 sel=true lab=in}
C {lab_pin.sym} 200 730 0 1 {name=l62 sel=true lab=vss}
T {wire estimate} 240 740 0 0 0.2 0.2 {}
C {capa.sym} 460 700 0 0 {name=Cw2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 460 670 0 1 {name=l63 sel=true lab=out}
C {lab_pin.sym} 460 730 0 1 {name=l64 sel=true lab=vss}
T {wire estimate} 500 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 500 0 0 {name=Cg model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 470 0 1 {name=l65 sel=true lab=gate}
C {lab_pin.sym} 1500 530 0 1 {name=l66 sel=true lab=vss}
T {1.5 pf, soaks the sampling edge's kick at the gate node, which moved hold over track between the ends} 1520 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 700 0 0 {name=Cc L=5 W=400 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 670 0 1 {name=l67 sel=true lab=vdd}
C {lab_pin.sym} 740 730 0 1 {name=l68 sel=true lab=vdd}
C {lab_pin.sym} 700 700 0 0 {name=l69 sel=true lab=casc}
C {lab_pin.sym} 740 700 0 1 {name=l70 sel=true lab=vdd}
T {mos cap, about 16 pF to vdd on casc} 760 740 0 0 0.2 0.2 {}
