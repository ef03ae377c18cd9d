khold headroom: least Vds - Vdsat from a transient, zero input, mid-code trims
.include spice/khold.spice
.include benches/fixture.spice
.param vdd=1.8

vsupply vdd 0 {vdd}
vclock clock_source 0 pulse({vdd} 0 25n 0.3n 0.3n 24.7n 50n)
rclock clock_source clk 200

xinput iin 0 input_port
xref iref 0 iref_port
xdut vdd 0 iin iout_pin clk iref 0 0 0 0 0 vdd 0 0 0 0 0 vdd khold
viout iout_pin iout 0
xload iout 0 output_load

.control
set devices = ( xsignal.xmc.msky130_fd_pr__nfet_01v8 xsignal.xmf.msky130_fd_pr__nfet_01v8_lvt )
set devices = ( $devices xsignal.xmb1.msky130_fd_pr__pfet_01v8_lvt xsignal.xmb2.msky130_fd_pr__pfet_01v8_lvt )
set devices = ( $devices xsignal.xme1.msky130_fd_pr__pfet_01v8_lvt xsignal.xme2.msky130_fd_pr__pfet_01v8_lvt )
set devices = ( $devices xcore.xm1.msky130_fd_pr__nfet_01v8 xcore.xm2.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices xcore.xmc1.msky130_fd_pr__nfet_01v8 xcore.xmc2.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices xbias.xmn1.msky130_fd_pr__nfet_01v8 xgain.xmu5_0.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices xmirror.xm1.msky130_fd_pr__pfet_01v8_lvt xmirror.xm2.msky130_fd_pr__pfet_01v8_lvt )
set devices = ( $devices xmirror.xm3.msky130_fd_pr__pfet_01v8_lvt xmirror.xm4.msky130_fd_pr__pfet_01v8_lvt )
foreach device $devices
  save @m.xdut.xopen.{$device}[vds] @m.xdut.xopen.{$device}[vdsat]
end

* late in a track phase, then late in a hold phase
let margin_mv = 1e6
foreach stop 470n 495n
  tran 0.05n $stop 0 0.5n
  foreach device $devices
    let vds = @m.xdut.xopen.{$device}[vds]
    let vdsat = @m.xdut.xopen.{$device}[vdsat]
    let margin = 1e3 * (abs(vds[length(vds) - 1]) - abs(vdsat[length(vdsat) - 1]))
    echo device $device stop $stop margin_mv $&margin
    if margin < margin_mv
      let margin_mv = margin
    end
  end
end
print margin_mv
.endc
.end
