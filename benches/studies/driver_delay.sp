* driver_delay: delay from the clk_drive port to the drives, their skew at both edges, and the node extremes
* `snipsize study` fills in the fields between at signs from design/sizes.toml.
.param fdrv=@FDRV@ tper={1/fdrv} tdel=1n tedge=200p

xdut vdd vss clk_drive clk_cmp ppf_outp ppf_outn drv_p drv_n cmp_outp cmp_outn ppf_core
vclkcmp clk_cmp 0 0
vvdd vdd 0 {vdd}
vvss vss 0 0
vclk clk_drive 0 pulse(0 {vdd} {tdel} {tedge} {tedge} {tper/2-tedge} {tper})

.ic v(ppf_outp)={vdd*(0.5-@USTART@)} v(ppf_outn)={vdd*(0.5+@USTART@)}
.option reltol=1e-4
* a 5 ps step moves the skews by less than 0.7 ps
.tran 20p {tdel+tedge+2*tper} 0 20p

.control
run
* vdd here is the node's vector, not the parameter
let half = mean(v(vdd))/2

* rising clk_drive: drv_p rises, drv_n falls
meas tran t_clk_rise when v(clk_drive)=half rise=2
meas tran t_p_rise when v(drv_p)=half rise=2
meas tran t_n_fall when v(drv_n)=half fall=2

* falling clk_drive: drv_p falls, drv_n rises
meas tran t_clk_fall when v(clk_drive)=half fall=2
meas tran t_p_fall when v(drv_p)=half fall=2
meas tran t_n_rise when v(drv_n)=half rise=2

* node extremes over the second period
meas tran outp_min min v(ppf_outp) from=@SECOND_PERIOD@
meas tran outp_max max v(ppf_outp) from=@SECOND_PERIOD@
meas tran outn_min min v(ppf_outn) from=@SECOND_PERIOD@
meas tran outn_max max v(ppf_outn) from=@SECOND_PERIOD@
let node_min = outp_min
if outn_min < outp_min
  let node_min = outn_min
end
let node_max = outp_max
if outn_max > outp_max
  let node_max = outn_max
end

* Least distance of a node from VDD/2 in the 3 ns after each edge. A node that
* crosses there, on the wrong side, reads negative (review finding V5).
meas tran outp_rise_max max v(ppf_outp) from=t_clk_rise to={t_clk_rise+3e-9}
meas tran outp_fall_min min v(ppf_outp) from=t_clk_fall to={t_clk_fall+3e-9}
meas tran outn_rise_min min v(ppf_outn) from=t_clk_rise to={t_clk_rise+3e-9}
meas tran outn_fall_max max v(ppf_outn) from=t_clk_fall to={t_clk_fall+3e-9}
let edge_gap = half - outp_rise_max
if outp_fall_min - half < edge_gap
  let edge_gap = outp_fall_min - half
end
if outn_rise_min - half < edge_gap
  let edge_gap = outn_rise_min - half
end
if half - outn_fall_max < edge_gap
  let edge_gap = half - outn_fall_max
end
let edge_gap_mv = edge_gap*1000

* skew is drv_n - drv_p, the delay runs to the mean of the two drives
let delay_rise_ps = ((t_p_rise + t_n_fall)/2 - t_clk_rise)*1e12
let delay_fall_ps = ((t_p_fall + t_n_rise)/2 - t_clk_fall)*1e12
let skew_rise_ps = (t_n_fall - t_p_rise)*1e12
let skew_fall_ps = (t_n_rise - t_p_fall)*1e12
print delay_rise_ps delay_fall_ps skew_rise_ps skew_fall_ps node_min node_max edge_gap_mv
.endc
.end
