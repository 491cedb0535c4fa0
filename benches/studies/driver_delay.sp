* driver_delay: delay from the clk_drive port to the drives, their skew, and the node extremes around the edges
* `snipsize study` fills in the fields between at signs from design/sizes.toml.
.param fdrv=@FDRV@ tper={1/fdrv} tdel=1n tedge=200p

xdut vdd vss clk_drive clk_cmp ppf_outp ppf_outn drv_p drv_n cmp_outp cmp_outn ppf_core
vclkcmp clk_cmp 0 0
vvdd vdd 0 {vdd}
vvss vss 0 0
vclk clk_drive 0 pulse(0 {vdd} {tdel} {tedge} {tedge} {tper/2-tedge} {tper})

.ic v(ppf_outp)={vdd*(0.5-@USTART@)} v(ppf_outn)={vdd*(0.5+@USTART@)}
.option reltol=1e-4
.tran 5p {tdel+tedge+2*tper} 0 5p

.control
run
let half = vdd/2
meas tran t_clk when v(clk_drive)=half rise=2
meas tran t_p when v(drv_p)=half rise=2
meas tran t_n when v(drv_n)=half fall=2
meas tran node_max max v(ppf_outn) from=@SECOND_PERIOD@
meas tran node_min min v(ppf_outp) from=@SECOND_PERIOD@
let delay_ps = ((t_p + t_n)/2 - t_clk)*1e12
let skew_ps = (t_n - t_p)*1e12
print delay_ps skew_ps
.endc
.end
