khold tail drift: the 540 uA tail sink with a threshold shift, at 27 and 85 C
* a series gate source stands for a mismatch draw; the reference diode is the bias cell's bank device
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
iref 0 gate 24u
xreference gate gate 0 0 sky130_fd_pr__nfet_01v8 L=2 W=35.52 nf=4
+ ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)'
vshift gate shifted 0
xtail tail shifted 0 0 sky130_fd_pr__nfet_01v8 L=2 W=799.2 nf=86
+ ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)'
vtail tail 0 0.22

.control
foreach temperature 27 85
  option temp=$temperature
  op
  let nominal = -i(vtail)
  set nominal = $&nominal
  alter vshift dc = 2.5m
  op
  let low_pct = 100 * (-i(vtail) / $nominal - 1)
  alter vshift dc = 0
  echo row $temperature $&low_pct
end
.endc
.end
