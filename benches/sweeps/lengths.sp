khold length sweep: gm of Mc at 600 uA against one pair device at 300 uA
* ideal loops force each device's current at a fixed drain, as the converter's and pair's loops do
* widths follow the design's W/L and finger width, and the pair sits 0.42 V above its tail as in the macro
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param lc=1.5 lp=2 vin=0.787
.param wc={18*lc} nfc={max(1, floor(wc/4.5 + 0.5))}
.param wp={28.5*lp} nfp={max(1, floor(wp/5.7 + 0.5))}

vin target 0 {vin}
iconverter 0 drain_c 600u
econverter gate_c 0 drain_c target 1000
xmc drain_c gate_c 0 0 sky130_fd_pr__nfet_01v8 L={lc} W={wc} nf={nfc}
+ ad='int((nfc+1)/2)*wc/nfc*0.29' as='int((nfc+2)/2)*wc/nfc*0.29' pd='2*int((nfc+1)/2)*(wc/nfc+0.29)' ps='2*int((nfc+2)/2)*(wc/nfc+0.29)'

vpair_drain target_p 0 0.65
ipair 0 drain_p 300u
epair gate_p 0 drain_p target_p 1000
xm1 drain_p gate_p tail 0 sky130_fd_pr__nfet_01v8 L={lp} W={wp} nf={nfp}
+ ad='int((nfp+1)/2)*wp/nfp*0.29' as='int((nfp+2)/2)*wp/nfp*0.29' pd='2*int((nfp+1)/2)*(wp/nfp+0.29)' ps='2*int((nfp+2)/2)*(wp/nfp+0.29)'
vtail tail 0 0.23

.control
foreach vin 0.787 0.85
  foreach lc 1 1.5 2
    foreach lp 1 2 3
      alterparam vin=$vin
      alterparam lc=$lc
      alterparam lp=$lp
      reset
      op
      let ratio = @m.xm1.msky130_fd_pr__nfet_01v8[gm] / @m.xmc.msky130_fd_pr__nfet_01v8[gm]
      echo row $vin $lc $lp $&ratio
    end
  end
end
.endc
.end
