* gm of a replica against the main device at equal current density and drain level
.subckt lvt d g s w=1 nf=1
xdevice d g s 0 sky130_fd_pr__nfet_01v8_lvt l=2 w={w} nf={nf}
+ ad='int((nf+1)/2) * w/nf * 0.29' as='int((nf+2)/2) * w/nf * 0.29'
+ pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa=0 sb=0 sd=0
.ends

* each device's gate is servoed so its forced current flows with the drain held
.subckt forced drain_level=0.7 source_level=0 current=1u w=1 nf=1
idrain 0 drain {current}
bgate gate 0 v=0.3+1e3*(v(drain)-{drain_level})
xdevice sense gate source lvt w={w} nf={nf}
vsense drain sense 0
vsource source 0 {source_level}
.ends

* mc at 602 uA on 30/2 um at the input node level, pair at 319 uA on 51.6/2 um
xmc_main forced drain_level=0.77 source_level=0 current=602u w=30 nf=7
xpair_main forced drain_level=0.71 source_level=0.24 current=319u w=51.6 nf=12
