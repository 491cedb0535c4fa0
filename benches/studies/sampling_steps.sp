* sampling_steps: the comparator's sampling delay in operation, from clock edges stepped across the crossings of one run
* `snipsize study` fills in the fields between at signs from design/sizes.toml and the sampling bench's settings.
.param fdrv=@FDRV@ tper={1/fdrv} tdel=1n tedge=200p tclk=@CLOCK_EDGE@
.param ustart=@USTART@

xrun vdd vss clk_drive clk_cmp ppf_outp ppf_outn drv_p drv_n cmp_outp cmp_outn ppf_core
vvdd vdd 0 {vdd}
vvss vss 0 0
vclk clk_drive 0 pulse(0 {vdd} {tdel} {tedge} {tedge} {tper/2-tedge} {tper})
bedge clk_edge 0 v={tclk*1e9}

* First clk_cmp rises at every crossing, as in the phase bench. Then two trains take over whose
* period is longer than the drive's by one step, so each edge lands one step later against its
* crossing than the last. Each train starts in the first period.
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
set supply = "$&supply"
let trise = clk_edge_ns*1e-9/0.8
let twidth = @CLOCK_HIGH@ - trise
set trise = "$&trise"
set twidth = "$&twidth"
set cross_rise = "$&cross_rise"
set cross_fall = "$&cross_fall"

set rise_start = @COARSE_EARLY@
set fall_start = @COARSE_EARLY@
set step = @COARSE_STEP@
set edges = @COARSE_EDGES@
alter vmode dc = 0

* Three runs: a coarse one finds the flip, and two fine ones step across it, later and then
* earlier, so that the lag of each edge's history behind it cancels in their mean. Each train
* begins @WARM@ edges before the first judged one, so every judged edge follows decisions.
foreach pass coarse up down
  let period = 1/@FDRV@
  let train = period + $step
  let rise_td = $cross_rise - @REFERENCE_PERIOD@*period + $rise_start - @WARM@*$step - $trise/2
  let fall_td = $cross_fall - @REFERENCE_PERIOD@*period + $fall_start - @WARM@*$step - $trise/2
  let stop = $cross_fall + ($edges - 1 + @WARM@ - @REFERENCE_PERIOD@)*period + ($edges - 1)*$step + $fall_start + 25e-9
  alter @vtrain_rise[pulse] = [ 0 $supply $&rise_td $trise $trise $twidth $&train ]
  alter @vtrain_fall[pulse] = [ 0 $supply $&fall_td $trise $trise $twidth $&train ]
  tran 50p $&stop 0 50p

  * a repeat count is read once, so the loop that changes its length between runs is a while
  let k = 0
  let rise_found = -1
  let fall_found = -1
  while k < $edges
    let rise_offset = $rise_start + k*$step
    let fall_offset = $fall_start + k*$step
    let rise_edge = $cross_rise + (k + @WARM@ - @REFERENCE_PERIOD@)/@FDRV@ + k*$step + $rise_start
    let fall_edge = $cross_fall + (k + @WARM@ - @REFERENCE_PERIOD@)/@FDRV@ + k*$step + $fall_start
    let rise_from = rise_edge - 50e-9
    let fall_from = fall_edge - 50e-9
    let rise_read = rise_edge + 20e-9
    let fall_read = fall_edge + 20e-9
    meas tran rise_at when v(ppf_outp)=v(ppf_outn) rise=1 from=$&rise_from
    meas tran fall_at when v(ppf_outp)=v(ppf_outn) fall=1 from=$&fall_from
    meas tran rp find v(cmp_outp) at=$&rise_read
    meas tran rn find v(cmp_outn) at=$&rise_read
    meas tran fp find v(cmp_outp) at=$&fall_read
    meas tran fn find v(cmp_outn) at=$&fall_read
    let rise_gap = rise_at - rise_edge
    let fall_gap = fall_at - fall_edge
    let rise_sign = rp - rn
    let fall_sign = fn - fp
    echo "step $pass $&k $&rise_offset $&rise_gap $&rise_sign $&fall_offset $&fall_gap $&fall_sign"
    if rise_sign > 0
      if rise_found < 0
        let rise_found = k
      end
    end
    if fall_sign > 0
      if fall_found < 0
        let fall_found = k
      end
    end
    let k = k + 1
  end

  * the later run spans the coarse step of the flip and half a coarse step either side, and
  * the earlier one the same span from its top
  if $step > 0
    if $edges = @COARSE_EDGES@
      let rise_fine = $rise_start + (rise_found - 1.5)*$step
      let fall_fine = $fall_start + (fall_found - 1.5)*$step
      set rise_start = "$&rise_fine"
      set fall_start = "$&fall_fine"
      set step = @FINE_STEP@
      set edges = @FINE_EDGES@
    else
      let rise_top = $rise_start + ($edges - 1)*$step
      let fall_top = $fall_start + ($edges - 1)*$step
      set rise_start = "$&rise_top"
      set fall_start = "$&fall_top"
      set step = -@FINE_STEP@
    end
  end
end
.endc
.end
