* sampling_history: the comparator's sampling delay on a forced ramp, from rest and after other decisions at each spacing
* `snipsize study` fills in the fields between at signs from design/sizes.toml and the sampling bench's settings.
.param fdrv=@FDRV@ tper={1/fdrv} tdel=1n tedge=200p
.param ustart=@USTART@

* xfilt runs once for the slope at its crossing; xramp decides on inputs forced by ideal sources
xfilt vdd vss clk_drive clk_cmp ppf_outp ppf_outn drv_p drv_n cmp_outp cmp_outn ppf_core
xramp vdd vss ramp_drive ramp_clk ramp_inp ramp_inn ramp_drv_p ramp_drv_n ramp_outp ramp_outn ppf_core
vvdd vdd 0 {vdd}
vvss vss 0 0
vclk clk_drive 0 pulse(0 {vdd} {tdel} {tedge} {tedge} {tper/2-tedge} {tper})
vramp_drive ramp_drive 0 0
.param thigh=@CLOCK_HIGH@ vsharp=1m
bsign cmp_sign 0 v={vdd/2*(1+tanh((v(ppf_outp)-v(ppf_outn))/vsharp))}
rlag cmp_sign cmp_lag 1k
clag cmp_lag 0 {thigh/ln(2)/1k}
bclkcmp clk_cmp 0 v={vdd/2*(1+tanh((abs(v(cmp_sign)-v(cmp_lag))-vdd/2)/(vdd/50)))}
cloadp cmp_outp 0 10f
cloadn cmp_outn 0 10f
cramp_p ramp_outp 0 10f
cramp_n ramp_outn 0 10f

* trapezoids through zero at 30 ns and every spacing after, alternately rising and falling,
* held at +-50 mV between; set by the searches below
vramp_p ramp_inp 0 pulse({vdd/2} {vdd/2} 0 1n 1n 1u 2u)
vramp_n ramp_inn 0 pulse({vdd/2} {vdd/2} 0 1n 1n 1u 2u)
vramp_clk ramp_clk 0 pulse(0 0 0 1n 1n 1u 2u)

.ic v(ppf_outp)={vdd*(0.5-ustart)} v(ppf_outn)={vdd*(0.5+ustart)}
.option reltol=1e-4
.tran 50p {tdel+tedge+2*tper} 0 50p

.control
run
meas tran supply avg v(vdd)
meas tran rise_at when v(ppf_outp)=v(ppf_outn) rise=1 from=@SECOND_PERIOD@
let before = rise_at - 1e-9
let after = rise_at + 1e-9
meas tran p_before find v(ppf_outp) at=$&before
meas tran n_before find v(ppf_outn) at=$&before
meas tran p_after find v(ppf_outp) at=$&after
meas tran n_after find v(ppf_outn) at=$&after
let slope = ((p_after - n_after) - (p_before - n_before))/(2e-9)
let slope_mv_per_ns = slope*1e-6
print slope_mv_per_ns
alter @vclk[pulse] = [ 0 0 1n 1n 1n 1u 2u ]
let low = supply/2 - 0.025
let high = supply/2 + 0.025
let ramp = 0.1/slope
let trise = @CLOCK_EDGE_S@/0.8
set supply = "$&supply"
set low = "$&low"
set high = "$&high"
set ramp = "$&ramp"
set trise = "$&trise"

* The clock edge is searched for where the decision flips, first for the first decision from
* the operating point, then for the fifth of a train at each spacing, both on a rising ramp.
set spaces = ( 50 50 100 @HALF_PERIOD_NS@ 500 1000 )
foreach n 1 2 3 4 5 6
  set space = $spaces[$n]
  let period = $space*1e-9
  let width = @CLOCK_HIGH@ - $trise
  if $space < 60
    let width = period - 10e-9 - $trise
  end
  let which = 4
  if $n = 1
    let which = 0
  end
  let flat = period - $ramp
  let repeat_time = 2*period
  let ramp_start = 30e-9 - $ramp/2
  alter @vramp_p[pulse] = [ $low $high $&ramp_start $ramp $ramp $&flat $&repeat_time ]
  alter @vramp_n[pulse] = [ $high $low $&ramp_start $ramp $ramp $&flat $&repeat_time ]
  set width = "$&width"
  set period = "$&period"
  set which = "$&which"
  set early = -1.5e-9
  set late = 0.5e-9
  repeat 11
    let middle = ($early + $late)/2
    set middle = "$&middle"
    let td = 30e-9 + middle - $trise/2
    let at_read = 30e-9 + $which*$period + middle + 20e-9
    let stop = at_read + 1e-9
    let at_start = td + $which*$period
    set at_read = "$&at_read"
    set at_start = "$&at_start"
    alter @vramp_clk[pulse] = [ 0 $supply $&td $trise $trise $width $period ]
    tran 20p $&stop 0 50p
    meas tran outp find v(ramp_outp) at=$at_read
    meas tran outn find v(ramp_outn) at=$at_read
    meas tran tail find v(xramp.cmp_tail) at=$at_start
    if outp > outn
      set late = $middle
    else
      set early = $middle
    end
  end
  let delay_ps = -1e12*($early + $late)/2
  if $n = 1
    echo "first_ps = $&delay_ps"
    echo "first_tail_v = $&tail"
  else
    echo "spacing{$n}_ns = $space"
    echo "delay{$n}_ps = $&delay_ps"
    echo "tail{$n}_v = $&tail"
  end
end
.endc
.end
