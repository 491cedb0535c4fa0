* pad_load: ppf_outp driving 5 pF of pad through a 1.6 kohm switch, as a selected mux channel would
* `snipsize study` fills in the fields between at signs from design/sizes.toml and its options.
.param fdrv=@FDRV@ tper={1/fdrv} tdel=1n tedge=200p

xdut vdd vss clk_drive clk_cmp ppf_outp ppf_outn drv_p drv_n cmp_outp cmp_outn ppf_core
vclkcmp clk_cmp 0 0
vvdd vdd 0 {vdd}
vvss vss 0 0
vclk clk_drive 0 pulse(0 {vdd} {tdel} {tedge} {tedge} {tper/2-tedge} {tper})
rswitch ppf_outp pad 1.6k
cpad pad 0 5p

* the pad's time constant is near 1.35 us, so run 30 periods and measure the last three
.ic v(ppf_outp)={vdd/2} v(ppf_outn)={vdd/2} v(pad)={vdd/2}
.option reltol=1e-4
.tran 0.2n {tdel+tedge+30*tper} 0 0.2n

.control
run
meas tran t_edge when v(clk_drive)=@HALF_VDD@ rise=1 from=@LAST_PERIODS@
meas tran t_pad when v(pad)=@HALF_VDD@ rise=1 from=@LAST_PERIODS@
meas tran t_diff when v(ppf_outp)=v(ppf_outn) rise=1 from=@LAST_PERIODS@
meas tran pad_max max v(pad) from=@LAST_PERIODS@
meas tran pad_min min v(pad) from=@LAST_PERIODS@
let pad_phase_deg = (t_pad - t_edge)*360*@FDRV@
let diff_phase_deg = (t_diff - t_edge)*360*@FDRV@
print pad_phase_deg diff_phase_deg
.endc
.end
