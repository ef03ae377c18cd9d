v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 -360 0 0 {name=p3 lab=iref}
C {iopin.sym} -200 -340 0 0 {name=p4 lab=tail}
C {iopin.sym} -200 -320 0 0 {name=p5 lab=ref_signal}
C {iopin.sym} -200 -300 0 0 {name=p6 lab=ref_replica}
C {iopin.sym} -200 -280 0 0 {name=p7 lab=ref_gain}
C {iopin.sym} -200 -260 0 0 {name=p8 lab=ref_offset}
C {iopin.sym} -200 -240 0 0 {name=p9 lab=offset_mid}
C {opin.sym} -200 -220 0 0 {name=p10 lab=vcasn}
C {opin.sym} -200 -200 0 0 {name=p11 lab=vcasp}
C {iopin.sym} -200 -180 0 0 {name=p12 lab=mirror_regulator}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=MP0 L=2 W=80 nf=17 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 220 30 0 1 {name=l2 lab=pa0}
C {lab_pin.sym} 180 0 0 0 {name=l3 lab=pbias}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vdd}
T {50 uA in 17 fingers, 2% narrower} 330 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 200 0 0 {name=MP0C L=0.5 W=80 nf=17 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l5 lab=pa0}
C {lab_pin.sym} 220 230 0 1 {name=l6 lab=pbias}
C {lab_pin.sym} 180 200 0 0 {name=l7 lab=iref}
C {lab_pin.sym} 220 200 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=MP1 L=2 W=38.4 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 920 30 0 1 {name=l10 lab=pa1}
C {lab_pin.sym} 880 0 0 0 {name=l11 lab=pbias}
C {lab_pin.sym} 920 0 0 1 {name=l12 lab=vdd}
T {3 uA per finger, every output in whole fingers} 1030 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 200 0 0 {name=MP1C L=0.5 W=38.4 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l13 lab=pa1}
C {lab_pin.sym} 920 230 0 1 {name=l14 lab=ncas}
C {lab_pin.sym} 880 200 0 0 {name=l15 lab=iref}
C {lab_pin.sym} 920 200 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=MP2 L=2 W=24 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1620 30 0 1 {name=l18 lab=pa2}
C {lab_pin.sym} 1580 0 0 0 {name=l19 lab=pbias}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 200 0 0 {name=MP2C L=0.5 W=24 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l21 lab=pa2}
C {lab_pin.sym} 1620 230 0 1 {name=l22 lab=ref_gain}
C {lab_pin.sym} 1580 200 0 0 {name=l23 lab=iref}
C {lab_pin.sym} 1620 200 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 0 0 0 {name=MP3 L=2 W=9.6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 -30 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 2320 30 0 1 {name=l26 lab=pa3}
C {lab_pin.sym} 2280 0 0 0 {name=l27 lab=pbias}
C {lab_pin.sym} 2320 0 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 200 0 0 {name=MP3C L=0.5 W=9.6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 170 0 1 {name=l29 lab=pa3}
C {lab_pin.sym} 2320 230 0 1 {name=l30 lab=ref_offset}
C {lab_pin.sym} 2280 200 0 0 {name=l31 lab=iref}
C {lab_pin.sym} 2320 200 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 0 0 0 {name=MP4 L=2 W=38.4 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 3020 30 0 1 {name=l34 lab=pa4}
C {lab_pin.sym} 2980 0 0 0 {name=l35 lab=pbias}
C {lab_pin.sym} 3020 0 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 200 0 0 {name=MP4C L=0.5 W=38.4 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 170 0 1 {name=l37 lab=pa4}
C {lab_pin.sym} 3020 230 0 1 {name=l38 lab=offset_mid}
C {lab_pin.sym} 2980 200 0 0 {name=l39 lab=iref}
C {lab_pin.sym} 3020 200 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3700 0 0 0 {name=MP5 L=8 W=460.8 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3720 -30 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 3720 30 0 1 {name=l42 lab=vcasn}
T {no cascode; l 8 for output resistance, since vcasn sets the pair drains and so the gain. About 60 uA, so that MCN charges within the start-up} 3830 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 3680 0 0 0 {name=l43 lab=pbias}
C {lab_pin.sym} 3720 0 0 1 {name=l44 lab=vdd}
T {cascode gates hang on the iref pin} 330 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 220 400 0 0 {name=RP L=8.6 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 220 370 0 1 {name=l49 lab=pbias}
C {lab_pin.sym} 220 430 0 1 {name=l50 lab=iref}
C {lab_pin.sym} 200 400 0 0 {name=l51 lab=vss}
T {sets the top device vds, about 4.6 kohm} 330 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 220 500 0 0 {name=RN L=27.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 220 470 0 1 {name=l52 lab=ncas}
C {lab_pin.sym} 220 530 0 1 {name=l53 lab=vgn}
C {lab_pin.sym} 200 500 0 0 {name=l54 lab=vss}
T {puts the bank drains near the tail voltage, about 13.5 kohm} 330 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=MN0C L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 670 0 1 {name=l55 lab=vgn}
C {lab_pin.sym} 220 730 0 1 {name=l56 lab=na0}
C {lab_pin.sym} 180 700 0 0 {name=l57 lab=ncas}
C {lab_pin.sym} 220 700 0 1 {name=l58 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 900 0 0 {name=MN0 L=2 W=35.52 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 870 0 1 {name=l59 lab=na0}
C {lab_pin.sym} 220 930 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 180 900 0 0 {name=l61 lab=vgn}
C {lab_pin.sym} 220 900 0 1 {name=l62 lab=vss}
T {24 uA, same density as the bank} 330 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 700 0 0 {name=MN2C L=0.5 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 670 0 1 {name=l63 lab=ref_signal}
C {lab_pin.sym} 920 730 0 1 {name=l64 lab=na1}
C {lab_pin.sym} 880 700 0 0 {name=l65 lab=ncas}
C {lab_pin.sym} 920 700 0 1 {name=l66 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 900 0 0 {name=MN2 L=2 W=74 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 870 0 1 {name=l67 lab=na1}
C {lab_pin.sym} 920 930 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 880 900 0 0 {name=l69 lab=vgn}
C {lab_pin.sym} 920 900 0 1 {name=l70 lab=vss}
T {50 uA each, matched pair with MN3} 1030 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 700 0 0 {name=MN3C L=0.5 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 670 0 1 {name=l71 lab=ref_replica}
C {lab_pin.sym} 1620 730 0 1 {name=l72 lab=na2}
C {lab_pin.sym} 1580 700 0 0 {name=l73 lab=ncas}
C {lab_pin.sym} 1620 700 0 1 {name=l74 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=MN3 L=2 W=74 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 870 0 1 {name=l75 lab=na2}
C {lab_pin.sym} 1620 930 0 1 {name=l76 lab=vss}
C {lab_pin.sym} 1580 900 0 0 {name=l77 lab=vgn}
C {lab_pin.sym} 1620 900 0 1 {name=l78 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2300 700 0 0 {name=MN4C L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 670 0 1 {name=l79 lab=vcasp}
C {lab_pin.sym} 2320 730 0 1 {name=l80 lab=na3}
C {lab_pin.sym} 2280 700 0 0 {name=l81 lab=ncas}
C {lab_pin.sym} 2320 700 0 1 {name=l82 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2300 900 0 0 {name=MN4 L=2 W=37 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 870 0 1 {name=l83 lab=na3}
C {lab_pin.sym} 2320 930 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 2280 900 0 0 {name=l85 lab=vgn}
C {lab_pin.sym} 2320 900 0 1 {name=l86 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3000 900 0 0 {name=MN1 L=2 W=843.4 nf=92 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 870 0 1 {name=l87 lab=tail}
C {lab_pin.sym} 3020 930 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 2980 900 0 0 {name=l89 lab=vgt}
C {lab_pin.sym} 3020 900 0 1 {name=l90 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 2400 0 0 {name=MP7 L=2 W=384 nf=80 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 2370 0 1 {name=l900 lab=vdd}
C {lab_pin.sym} 3020 2430 0 1 {name=l901 lab=pa7}
C {lab_pin.sym} 2980 2400 0 0 {name=l902 lab=pbias}
C {lab_pin.sym} 3020 2400 0 1 {name=l903 lab=vdd}
T {240 uA, 80 fingers} 3110 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 2600 0 0 {name=MP7C L=0.5 W=384 nf=80 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 2570 0 1 {name=l904 lab=pa7}
C {lab_pin.sym} 3020 2630 0 1 {name=l905 lab=vgt}
C {lab_pin.sym} 2980 2600 0 0 {name=l906 lab=iref}
C {lab_pin.sym} 3020 2600 0 1 {name=l907 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 2800 0 0 {name=MN10C L=0.5 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 2770 0 1 {name=l908 lab=vgt}
C {lab_pin.sym} 3020 2830 0 1 {name=l909 lab=na10}
C {lab_pin.sym} 2980 2800 0 0 {name=l910 lab=ncas}
C {lab_pin.sym} 3020 2800 0 1 {name=l911 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3000 3000 0 0 {name=MN10 L=2 W=299.2 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 2970 0 1 {name=l912 lab=na10}
C {lab_pin.sym} 3020 3030 0 1 {name=l913 lab=vss}
C {lab_pin.sym} 2980 3000 0 0 {name=l914 lab=vgt}
C {lab_pin.sym} 3020 3000 0 1 {name=l915 lab=vss}
T {tail reference, 202 uA at 27 C, own line so the sink gate sees no converter reference. No filter resistor and a strong diode, because the tail's common-mode step kicks this line through MN1's gate-drain capacitance, and the kick must die out within the track phase} 3110 2990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3700 2400 0 0 {name=MP8 L=2 W=76.8 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3720 2370 0 1 {name=l916 lab=vdd}
C {lab_pin.sym} 3720 2430 0 1 {name=l917 lab=pa8}
C {lab_pin.sym} 3680 2400 0 0 {name=l918 lab=pbias}
C {lab_pin.sym} 3720 2400 0 1 {name=l919 lab=vdd}
T {48 uA, sixteen fingers} 3810 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3700 2600 0 0 {name=MP8C L=0.5 W=76.8 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3720 2570 0 1 {name=l920 lab=pa8}
C {lab_pin.sym} 3720 2630 0 1 {name=l921 lab=vsh}
C {lab_pin.sym} 3680 2600 0 0 {name=l922 lab=iref}
C {lab_pin.sym} 3720 2600 0 1 {name=l923 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3700 2800 0 0 {name=MSD L=0.25 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3720 2770 0 1 {name=l924 lab=vsh}
C {lab_pin.sym} 3720 2830 0 1 {name=l925 lab=vss}
C {lab_pin.sym} 3680 2800 0 0 {name=l926 lab=vsh}
C {lab_pin.sym} 3720 2800 0 1 {name=l927 lab=vss}
T {short lvt diode, its threshold moves 1.6 times as far over process as a long device} 3810 2790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 3000 0 0 {name=MSUB L=2 W=64 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 2970 0 1 {name=l928 lab=vgt}
C {lab_pin.sym} 3720 3030 0 1 {name=l929 lab=vss}
C {lab_pin.sym} 3680 3000 0 0 {name=l930 lab=vsh}
C {lab_pin.sym} 3720 3000 0 1 {name=l931 lab=vss}
T {near threshold, rises with temperature, so Is falls as the gm ratio rises; width sets how far, against the pair gm lost at 85 C} 3810 2990 0 0 0.2 0.2 {}
T {no cascode, width centres the gain codes} 3130 890 0 0 0.2 0.2 {}
T {long l, sets the pair current} 3130 715 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 220 1400 0 0 {name=RC1 L=9 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 220 1370 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 220 1430 0 1 {name=l92 lab=vcasp_a}
C {lab_pin.sym} 200 1400 0 0 {name=l93 lab=vss}
T {about 4.5 kohm, its drop back-biases MC1 like M3} 330 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1500 0 0 {name=MC1 L=0.5 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 1470 0 1 {name=l94 lab=vcasp_a}
C {lab_pin.sym} 920 1530 0 1 {name=l95 lab=vcasp_b}
C {lab_pin.sym} 880 1500 0 0 {name=l96 lab=vcasp_b}
C {lab_pin.sym} 920 1500 0 1 {name=l97 lab=vdd}
T {25 uA at the l of M3. Dense, so that less of vcasp hangs on the poly sheet, which moves it 60 mV between res corners at RC1 = 10 kohm} 1030 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1620 1600 0 0 {name=RC2 L=3 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1620 1570 0 1 {name=l98 lab=vcasp_b}
C {lab_pin.sym} 1620 1630 0 1 {name=l99 lab=vcasp}
C {lab_pin.sym} 1600 1600 0 0 {name=l100 lab=vss}
T {about 1.6 kohm, centres M1 and M3 at ss and 0 C} 1730 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 1400 0 0 {name=MN5 L=0.5 W=115.2 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 1370 0 1 {name=l101 lab=vcasn}
C {lab_pin.sym} 3020 1430 0 1 {name=l102 lab=vcasn_r}
C {lab_pin.sym} 2980 1400 0 0 {name=l103 lab=vcasn}
C {lab_pin.sym} 3020 1400 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2300 1400 0 0 {name=RS L=2.2 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2300 1370 0 1 {name=l521 lab=vcasn_r}
C {lab_pin.sym} 2300 1430 0 1 {name=l522 lab=vcasn_b}
C {lab_pin.sym} 2280 1400 0 0 {name=l523 lab=vss}
T {sets the pair drains between the pair and Mc2 margins at 85 C, 1.7 V} 2410 1390 0 0 0.2 0.2 {}
T {pair cascode copy, same type, l and density} 3130 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 1800 0 0 {name=MP6 L=2 W=134.4 nf=28 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 1770 0 1 {name=l501 lab=vdd}
C {lab_pin.sym} 3020 1830 0 1 {name=l502 lab=pa6}
C {lab_pin.sym} 2980 1800 0 0 {name=l503 lab=pbias}
C {lab_pin.sym} 3020 1800 0 1 {name=l504 lab=vdd}
T {84 uA, 28 fingers} 3130 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 2000 0 0 {name=MP6C L=0.5 W=134.4 nf=28 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 1970 0 1 {name=l505 lab=pa6}
C {lab_pin.sym} 3020 2030 0 1 {name=l506 lab=gate_copy}
C {lab_pin.sym} 2980 2000 0 0 {name=l507 lab=iref}
C {lab_pin.sym} 3020 2000 0 1 {name=l508 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3700 1800 0 0 {name=MN9 L=2 W=4.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3720 1770 0 1 {name=l509 lab=gate_copy}
C {lab_pin.sym} 3720 1830 0 1 {name=l510 lab=vss}
C {lab_pin.sym} 3680 1800 0 0 {name=l511 lab=gate_copy}
C {lab_pin.sym} 3720 1800 0 1 {name=l512 lab=vss}
T {copy of Mc at its density and finger width, follows the hold nodes} 3830 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3700 2000 0 0 {name=MN8 L=1 W=400 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3720 1970 0 1 {name=l513 lab=vdd}
C {lab_pin.sym} 3720 2030 0 1 {name=l514 lab=vcasn_b}
C {lab_pin.sym} 3680 2000 0 0 {name=l515 lab=gate_copy}
C {lab_pin.sym} 3720 2000 0 1 {name=l516 lab=vss}
T {follower, puts the pair drains one lvt vgs below the hold nodes} 3830 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 1800 0 0 {name=MN7 L=2 W=148 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 1770 0 1 {name=l517 lab=vcasn_b}
C {lab_pin.sym} 4420 1830 0 1 {name=l518 lab=vss}
C {lab_pin.sym} 4380 1800 0 0 {name=l519 lab=vgn}
C {lab_pin.sym} 4420 1800 0 1 {name=l520 lab=vss}
T {100 uA from the bank} 4530 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3700 1400 0 0 {name=MCP L=10 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3720 1370 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 3720 1430 0 1 {name=l110 lab=vdd}
C {lab_pin.sym} 3680 1400 0 0 {name=l111 lab=vcasp}
C {lab_pin.sym} 3720 1400 0 1 {name=l112 lab=vdd}
T {decoupling, about 1.7 pF to vdd} 3830 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 1600 0 0 {name=MCN L=8 W=300 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 1570 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 3720 1630 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 3680 1600 0 0 {name=l115 lab=vcasn}
C {lab_pin.sym} 3720 1600 0 1 {name=l116 lab=vss}
T {decoupling, about 20 pF against the kick from iout} 3830 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2400 0 0 {name=MNG L=4 W=180 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2370 0 1 {name=l601 lab=mirror_regulator}
C {lab_pin.sym} 920 2430 0 1 {name=l602 lab=vss}
C {lab_pin.sym} 880 2400 0 0 {name=l603 lab=vgn}
C {lab_pin.sym} 920 2400 0 1 {name=l604 lab=vss}
T {72 uA for the mirror regulating device, whose gm sets the loop. Its drain sits near 0.3 V at ss and 0 C, which leaves no room for a cascode, so l 4 keeps its gds and the gain off the supply} 1030 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2200 0 0 {name=MNOC L=0.5 W=30 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2170 0 1 {name=l605 lab=offset_mid}
C {lab_pin.sym} 1620 2230 0 1 {name=l606 lab=na_return}
C {lab_pin.sym} 1580 2200 0 0 {name=l607 lab=ncas}
C {lab_pin.sym} 1620 2200 0 1 {name=l608 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2400 0 0 {name=MNO L=4 W=180 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2370 0 1 {name=l609 lab=na_return}
C {lab_pin.sym} 1620 2430 0 1 {name=l610 lab=vss}
C {lab_pin.sym} 1580 2400 0 0 {name=l611 lab=vgn}
C {lab_pin.sym} 1620 2400 0 1 {name=l612 lab=vss}
T {takes the same 72 uA back out of the output} 1730 2390 0 0 0.2 0.2 {}
