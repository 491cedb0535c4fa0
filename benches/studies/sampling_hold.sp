* sampling_hold: the comparator's decisions with its clock edges held at one offset from the crossings, period by period
* `snipsize study` fills in the fields between at signs; --set HOLD_OFFSET=-672e-12 moves the edges.
.param fdrv=@FDRV@ tper={1/fdrv} tdel=1n tedge=200p tclk=@CLOCK_EDGE@
.param ustart=@USTART@

xrun vdd vss clk_drive clk_cmp ppf_outp ppf_outn drv_p drv_n cmp_outp cmp_outn ppf_core
vvdd vdd 0 {vdd}
vvss vss 0 0
vclk clk_drive 0 pulse(0 {vdd} {tdel} {tedge} {tedge} {tper/2-tedge} {tper})
bedge clk_edge 0 v={tclk*1e9}

* first clk_cmp rises at every crossing, then two trains hold the edges at the offset
@READOUT_TRAINS@

.ic v(ppf_outp)={vdd*(0.5-ustart)} v(ppf_outn)={vdd*(0.5+ustart)}
.option reltol=1e-4
.tran 50p @REFERENCE_STOP@ 0 50p

.control
run
meas tran supply avg v(vdd)
meas tran clk_edge_ns avg v(clk_edge)
meas tran cross_rise when v(ppf_outp)=v(ppf_outn) rise=1 from=@REFERENCE_RISE@
meas tran cross_fall when v(ppf_outp)=v(ppf_outn) fall=1 from=@REFERENCE_FALL@
let per = 1/@FDRV@
let trise = clk_edge_ns*1e-9/0.8
let twidth = @CLOCK_HIGH@ - trise
let rise_edge = cross_rise - @REFERENCE_PERIOD@*per + @HOLD_OFFSET@
let fall_edge = cross_fall - @REFERENCE_PERIOD@*per + @HOLD_OFFSET@
let rise_td = rise_edge - trise/2
let fall_td = fall_edge - trise/2
let stop = fall_edge + (@HOLD_PERIODS@ - 1)*per + 25e-9
alter vmode dc = 0
alter @vtrain_rise[pulse] = [ 0 $&supply $&rise_td $&trise $&trise $&twidth $&per ]
alter @vtrain_fall[pulse] = [ 0 $&supply $&fall_td $&trise $&trise $&twidth $&per ]
set rise_edge = "$&rise_edge"
set fall_edge = "$&fall_edge"
tran 50p $&stop 0 50p

* each period's decisions, positive when late, and crossings; the first starts from the analytic steady state
let k = 0
while k < @HOLD_PERIODS@
  let rise_at_edge = $rise_edge + k/@FDRV@
  let fall_at_edge = $fall_edge + k/@FDRV@
  let rise_read = rise_at_edge + 20e-9
  let fall_read = fall_at_edge + 20e-9
  let rise_from = rise_at_edge - 50e-9
  let fall_from = fall_at_edge - 50e-9
  meas tran rp find v(cmp_outp) at=$&rise_read
  meas tran rn find v(cmp_outn) at=$&rise_read
  meas tran fp find v(cmp_outp) at=$&fall_read
  meas tran fn find v(cmp_outn) at=$&fall_read
  meas tran rise_at when v(ppf_outp)=v(ppf_outn) rise=1 from=$&rise_from
  meas tran fall_at when v(ppf_outp)=v(ppf_outn) fall=1 from=$&fall_from
  let rise_gap_ps = (rise_at - rise_at_edge)*1e12
  let fall_gap_ps = (fall_at - fall_at_edge)*1e12
  let rise_sign = rp - rn
  let fall_sign = fn - fp
  set kk = "$&k"
  echo "period{$kk}_rise_sign_v = $&rise_sign"
  echo "period{$kk}_fall_sign_v = $&fall_sign"
  echo "period{$kk}_rise_gap_ps = $&rise_gap_ps"
  echo "period{$kk}_fall_gap_ps = $&fall_gap_ps"
  let k = k + 1
end
.endc
.end
