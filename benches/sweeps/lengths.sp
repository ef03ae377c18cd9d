khold length sweep: gm of Mc at 600 uA against one pair device at 300 uA
* ideal loops force each device's current at a fixed drain, as the converter's and pair's loops do
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param lc=1.5 lp=3 vin=0.8 wc={18*lc} wp={18*lp}

vin target 0 {vin}
iconverter 0 drain_c 600u
econverter gate_c 0 drain_c target 1000
xmc drain_c gate_c 0 0 sky130_fd_pr__nfet_01v8 L={lc} W={wc} nf=4 ad='wc*0.29/2' as='wc*0.29/2' pd='wc+1.16' ps='wc+1.16'

vpair_drain target_p 0 0.75
ipair 0 drain_p 300u
epair gate_p 0 drain_p target_p 1000
xm1 drain_p gate_p tail 0 sky130_fd_pr__nfet_01v8 L={lp} W={wp} nf=4 ad='wp*0.29/2' as='wp*0.29/2' pd='wp+1.16' ps='wp+1.16'
vtail tail 0 0.25

.control
foreach vin 0.75 0.8 0.85
  foreach lc 1.5 2 3
    foreach lp 2 3 4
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
