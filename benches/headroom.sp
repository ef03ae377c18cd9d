khold headroom: least Vds - Vdsat at zero and full-scale DC input, late in track and late in hold
.include spice/khold.spice
.include benches/fixture.spice
.param vdd=1.8
.param input=0 code_top=0 rhold=1e12

vsupply vdd 0 {vdd}
vclock clock_source 0 pulse({vdd} 0 25n 0.3n 0.3n 24.7n 50n)
rclock clock_source clk 200

* DC input, positive into iin
iinput 0 iin {input}
xinput iin 0 input_port

xref iref 0 iref_port
* gain code 32, or 63 with code_top=1
vgain_low gain_low 0 {vdd * code_top}
xdut vdd 0 iin iout_pin clk iref gain_low gain_low gain_low gain_low gain_low vdd 0 0 0 0 0 vdd khold
viout iout_pin iout 0
xload iout vdd 0 output_load

* holds iout at the top of its range in the last run
vhold hold 0 1.0
rhold iout hold {rhold}

* models and sizes of the probed core devices and of Mc, set here only
.param pair_lvt=1 pair_l=2 pair_w=51.6 pair_nf=12
.param cascode_lvt=1 cascode_l=0.5 cascode_w=480 cascode_nf=24
.param mc_lvt=1
.csparam pair_lvt=pair_lvt
.csparam cascode_lvt=cascode_lvt
.csparam mc_lvt=mc_lvt

* the core's pair and cascodes are read through copies, because an extracted core
* keeps only its labelled nets. each copy holds both candidate models side by side,
* since ngspice takes no model name from a parameter, and the flags above pick the one read
.subckt core_copy d g s b l=1 w=1 nf=1
xstandard d g s b sky130_fd_pr__nfet_01v8 l={l} w={w} nf={nf}
+ ad='int((nf+1)/2) * w/nf * 0.29' as='int((nf+2)/2) * w/nf * 0.29'
+ pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)'
+ nrd='0.29 / w' nrs='0.29 / w' sa=0 sb=0 sd=0
xlvt d g s b sky130_fd_pr__nfet_01v8_lvt l={l} w={w} nf={nf}
+ ad='int((nf+1)/2) * w/nf * 0.29' as='int((nf+2)/2) * w/nf * 0.29'
+ pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)'
+ nrd='0.29 / w' nrs='0.29 / w' sa=0 sb=0 sd=0
.ends core_copy

* core nets copied onto the probes: labelled nets and the core's ports only
ehold_signal probe_hold_signal 0 xdut.xopen.xcore.hold_signal 0 1
ehold_replica probe_hold_replica 0 xdut.xopen.xcore.hold_replica 0 1
ed1 probe_d1 0 xdut.xopen.xcore.d1 0 1
ed2 probe_d2 0 xdut.xopen.xcore.d2 0 1
etail probe_tail 0 xdut.xopen.tail 0 1
edrain1 probe_drain1 0 xdut.xopen.drain1 0 1
edrain2 probe_drain2 0 iout 0 1
evcasn probe_vcasn 0 xdut.xopen.vcasn 0 1

xpair1 probe_d1 probe_hold_signal probe_tail 0 core_copy l={pair_l} w={pair_w} nf={pair_nf}
xpair2 probe_d2 probe_hold_replica probe_tail 0 core_copy l={pair_l} w={pair_w} nf={pair_nf}
xcascode1 probe_drain1 probe_vcasn probe_d1 0 core_copy l={cascode_l} w={cascode_w} nf={cascode_nf}
xcascode2 probe_drain2 probe_vcasn probe_d2 0 core_copy l={cascode_l} w={cascode_w} nf={cascode_nf}

.control
* device groups, as @m paths below xdut.xopen or as probes at the top
set nfet = msky130_fd_pr__nfet_01v8
set nfet_lvt = msky130_fd_pr__nfet_01v8_lvt
set pfet_lvt = msky130_fd_pr__pfet_01v8_lvt
set pfet = msky130_fd_pr__pfet_01v8
set mc_model = $nfet
if mc_lvt > 0.5
  set mc_model = $nfet_lvt
end
set pair_copy = xstandard.$nfet
if pair_lvt > 0.5
  set pair_copy = xlvt.$nfet_lvt
end
set cascode_copy = xstandard.$nfet
if cascode_lvt > 0.5
  set cascode_copy = xlvt.$nfet_lvt
end

set devices = ( xdut.xopen.xsignal.xmc.$mc_model xdut.xopen.xsignal.xmf.$nfet_lvt )
set devices = ( $devices xdut.xopen.xsignal.xmb1.$pfet_lvt xdut.xopen.xsignal.xmb2.$pfet_lvt )
set devices = ( $devices xdut.xopen.xsignal.xme1.$pfet_lvt xdut.xopen.xsignal.xme2.$pfet_lvt )
set devices = ( $devices xpair1.$pair_copy xpair2.$pair_copy xcascode1.$cascode_copy xcascode2.$cascode_copy )
set devices = ( $devices xdut.xopen.xbias.xmn1.$nfet xdut.xopen.xgain.xmu5_0.$nfet )
set devices = ( $devices xdut.xopen.xmirror.xm1.$pfet xdut.xopen.xmirror.xm3.$pfet_lvt )
set devices = ( $devices xdut.xopen.xmirror.xmr.$pfet xdut.xopen.xbias.xmng.$nfet )
set devices = ( $devices xdut.xopen.xmirror.xm2.$pfet xdut.xopen.xmirror.xm4.$pfet_lvt )
set devices = ( $devices xdut.xopen.xbias.xmno.$nfet xdut.xopen.xbias.xmnoc.$nfet )
set groups = ( converter core tail mirror_input mirror_output )
set group_of = ( 1 1 1 1 1 1 2 2 2 2 3 3 4 4 4 4 5 5 5 5 )

* one run per input, read on a uniform grid at 470 ns (late track) and 495 ns (late hold).
* the last run is the output branch's worst case: +60 uA, gain code 63, iout held at 1.0 V
let margin_mv = 1e6
let group_least = vector(5) * 0 + 1e6
foreach run 1 2 3 4
  if $run eq 1
    set label = negative
    alterparam input = -60u
  end
  if $run eq 2
    set label = zero
    alterparam input = 0
  end
  if $run eq 3
    set label = positive
    alterparam input = 60u
  end
  if $run eq 4
    set label = top
    alterparam code_top = 1
    alterparam rhold = 1
  end
  reset
  foreach device $devices
    save @m.{$device}[vds] @m.{$device}[vdsat]
  end
  tran 0.05n 495n 0 0.5n
  linearize

  * a short grid or a missing vector gives a margin that fails the row
  if length(time) = 9901
    if abs(time[9400] - 470n) > 1p | abs(time[9900] - 495n) > 1p
      echo error: the grid misses 470 ns or 495 ns
      let const.margin_mv = -1e6
    end
  else
    echo error: the grid has the wrong length
    let const.margin_mv = -1e6
  end

  foreach sample 9400 9900
    set phase = track
    if $sample eq 9900
      set phase = hold
    end
    let least = vector(5) * 0 + 1e6
    let weakest = vector(5) * 0 + 1
    let index = 1
    foreach device $devices
      let group = $group_of[$&index] - 1
      unlet vds vdsat
      let margin = -1e6
      let vds = @m.{$device}[vds]
      let vdsat = @m.{$device}[vdsat]
      if length(vds) = length(time) & length(vdsat) = length(time)
        let margin = 1e3 * (abs(vds[$sample]) - abs(vdsat[$sample]))
      end
      if margin < -1e5
        echo error: no reading of $device
      end
      if margin < least[group]
        let least[group] = margin
        let weakest[group] = index
      end
      let index = index + 1
    end
    let group = 0
    foreach name $groups
      let value = least[group]
      let device = weakest[group]
      echo $label $phase $name least_mv $&value at $devices[$&device]
      let group = group + 1
    end
    let {$label}_{$phase}_mv = vecmin(least)
    print {$label}_{$phase}_mv
    let group = 0
    while group lt 5
      if least[group] < const.group_least[group]
        let const.group_least[group] = least[group]
      end
      let group = group + 1
    end
    if vecmin(least) < const.margin_mv
      let const.margin_mv = vecmin(least)
    end
  end
end

let group = 0
foreach name $groups
  let {$name}_mv = const.group_least[group]
  print {$name}_mv
  let group = group + 1
end
let margin_mv = const.margin_mv
print margin_mv
.endc
.end
