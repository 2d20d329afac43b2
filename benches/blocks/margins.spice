saturation margin of every device meant to be saturated, over the span of both hold nodes
* a device keeps vds - vdsat of at least 100 mV, or 4 UT where vgs is below vth; the upper devices of the stacked
* sources work in triode as parts of one long device and are not listed
.include bias_reference.spice
vdd vdd 0 {vdd}
vref vref 0 {vcm}
bkelvin kelvin 0 v=temper+273.15

* main path in a unity-gain follower, s3 closed, cm at vhold plus the main level
xcore vdd 0 vref out vhold nout_main vdd 0 vbp vbpc vbn vbnc o1 az_core
xoutput vdd 0 o1 out vbp az_output
rload out vref 10k
vmain nout_main vhold dc 0

* null amplifier with cn at vhold plus its level and nout held at vhold plus the main level by a loop through
* its input, whose difference then plays the raw offset that the two levels correct
xnull vdd 0 nip vref cn vhold vbp vbpc vbn vbnc nout az_null
vnull_cn cn vhold dc 0
vnull_out target vhold dc 0
enull nip vref target nout 1

.control
set vds = "[vds]"
set vdsat = "[vdsat]"
set vgs = "[vgs]"
set vth = "[vth]"
set nfet = ".msky130_fd_pr__nfet_01v8"
set pfet = ".msky130_fd_pr__pfet_01v8"
op
let ut = 1.380649e-23*v(kelvin)/1.602176634e-19
let line_weak = 4*ut
set weak = "$&line_weak"

* every op makes a plot of its own, so the least excess of a block is kept in a variable
set block = 0
foreach group bias core output null
  if $block = 0
    set figure = bias_excess_mv
    set nlist = ( xbias.xm3 xbias.xm4 xbias.xm10 xbias.xm13 )
    set plist = ( xbias.xm1 xbias.xm2 xbias.xm5 xbias.xm6 xbias.xm9 xbias.xm12 )
  end
  if $block = 1
    set figure = core_excess_mv
    set nlist = ( xcore.xm1 xcore.xm2 xcore.xm3 xcore.xm8 xcore.xm9 xcore.xm10 xcore.xm11 )
    set plist = ( xcore.xm4 xcore.xm5 xcore.xm6 xcore.xm7 xcore.xm12 xcore.xm13 xcore.xm14 )
  end
  if $block = 2
    set figure = output_excess_mv
    set nlist = ( xoutput.xm1 )
    set plist = ( xoutput.xm2 )
  end
  if $block = 3
    set figure = null_excess_mv
    set nlist = ( xnull.xmpair1 xnull.xmpair2 xnull.xmtail xnull.xmreplica xnull.xmcascode_n1 xnull.xmcascode_n2 xnull.xmmirror1 xnull.xmmirror2 xnull.xmdiode_n xnull.xmreturn )
    set plist = ( xnull.xmsource1 xnull.xmsource2 xnull.xmdiode_p xnull.xmcascode_p1 xnull.xmcascode_p2 xnull.xmdump1 xnull.xmdump2 xnull.xmsource_n xnull.xmauxtail_4 xnull.xmaux1 xnull.xmaux2 )
  end
  set least = 1
  foreach main -0.075 0 0.075
    foreach null -0.05 0 0.05
      alter vmain dc = $main
      alter vnull_out dc = $main
      alter vnull_cn dc = $null
      op
      foreach device $nlist
        let overdrive = @m.$device$nfet$vgs - @m.$device$nfet$vth
        let line = 0.1
        if overdrive < 0
          let line = $weak
        end
        let value = @m.$device$nfet$vds - @m.$device$nfet$vdsat - line
        echo "margin $device main $main null $null excess $&value"
        if value < $least
          set least = "$&value"
        end
      end
      foreach device $plist
        let overdrive = abs(@m.$device$pfet$vgs) - abs(@m.$device$pfet$vth)
        let line = 0.1
        if overdrive < 0
          let line = $weak
        end
        let value = abs(@m.$device$pfet$vds) - abs(@m.$device$pfet$vdsat) - line
        echo "margin $device main $main null $null excess $&value"
        if value < $least
          set least = "$&value"
        end
      end
    end
  end
  let least_mv = $least*1e3
  echo "$figure = $&least_mv"
  let next = $block + 1
  set block = "$&next"
end
.endc
.end
