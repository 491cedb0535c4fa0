* sampling_kick: what a decision does to its own input, clock edges 600 ps before the crossings against a copy held in reset
* `snipsize study` fills in the fields between at signs from design/sizes.toml and the sampling bench's settings.
.param fdrv=@FDRV@ tper={1/fdrv} tdel=1n tedge=200p tclk=@CLOCK_EDGE@
.param ustart=@USTART@

xrun vdd vss clk_drive clk_cmp ppf_outp ppf_outn drv_p drv_n cmp_outp cmp_outn ppf_core
xheld vdd vss clk_drive held_clk held_outp held_outn held_drv_p held_drv_n held_cmp_outp held_cmp_outn ppf_core
vvdd vdd 0 {vdd}
vvss vss 0 0
vclk clk_drive 0 pulse(0 {vdd} {tdel} {tedge} {tedge} {tper/2-tedge} {tper})
vheld held_clk 0 0
bedge clk_edge 0 v={tclk*1e9}

* first clk_cmp rises at every crossing, then two trains place the edges
@READOUT_TRAINS@
cheld_p held_cmp_outp 0 10f
cheld_n held_cmp_outn 0 10f

.ic v(ppf_outp)={vdd*(0.5-ustart)} v(ppf_outn)={vdd*(0.5+ustart)}
+ v(held_outp)={vdd*(0.5-ustart)} v(held_outn)={vdd*(0.5+ustart)}
.option reltol=1e-4
.tran 50p @REFERENCE_STOP@ 0 50p

.control
run
meas tran supply avg v(vdd)
meas tran clk_edge_ns avg v(clk_edge)
meas tran cross_rise when v(ppf_outp)=v(ppf_outn) rise=1 from=@REFERENCE_RISE@
meas tran cross_fall when v(ppf_outp)=v(ppf_outn) fall=1 from=@REFERENCE_FALL@
set supply = "$&supply"
let trise = clk_edge_ns*1e-9/0.8
let twidth = @CLOCK_HIGH@ - trise
let rise_edge = cross_rise - 600e-12
let fall_edge = cross_fall - 600e-12
let rise_td = rise_edge - @REFERENCE_PERIOD@/@FDRV@ - trise/2
let fall_td = fall_edge - @REFERENCE_PERIOD@/@FDRV@ - trise/2
set trise = "$&trise"
set twidth = "$&twidth"
set rise_edge = "$&rise_edge"
set fall_edge = "$&fall_edge"
alter vmode dc = 0
let per = 1/@FDRV@
alter @vtrain_rise[pulse] = [ 0 $supply $&rise_td $trise $trise $twidth $&per ]
alter @vtrain_fall[pulse] = [ 0 $supply $&fall_td $trise $trise $twidth $&per ]
tran 50p @REFERENCE_STOP@ 0 50p

* the deciding copy's difference and common mode less the held copy's, about each judged edge
let kick = (v(ppf_outp) - v(ppf_outn)) - (v(held_outp) - v(held_outn))
let common = (v(ppf_outp) + v(ppf_outn) - v(held_outp) - v(held_outn))/2
set ats = ( -500e-12 200e-12 400e-12 1000e-12 )
set labels = ( before_500 after_200 after_400 after_1000 )
foreach n 1 2 3 4
  let rise_moment = $rise_edge + $ats[$n]
  let fall_moment = $fall_edge + $ats[$n]
  meas tran kick_rise find kick at=$&rise_moment
  meas tran kick_fall find kick at=$&fall_moment
  meas tran common_rise find common at=$&rise_moment
  let rise_mv = kick_rise*1e3
  let fall_mv = kick_fall*1e3
  let common_mv = common_rise*1e3
  echo "kick_rise_$labels[$n]_ps_mv = $&rise_mv"
  echo "kick_fall_$labels[$n]_ps_mv = $&fall_mv"
  echo "common_rise_$labels[$n]_ps_mv = $&common_mv"
end
.endc
.end
