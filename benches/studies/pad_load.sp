* pad_load: ppf_outp driving 5 pF of pad through a 1.6 kohm switch, as a selected mux channel would
* The drive frequency, the 1.65 V crossing level and the 13.88 us start of the measurements hold for
* the step 1 sizes at 3.3 V only; rewrite them when design/sizes.toml changes.
.param fdrv=1.90986e+06 tper={1/fdrv} tdel=1n tedge=200p

xdut vdd vss clk_drive ppf_outp ppf_outn drv_p drv_n ppf_core
vvdd vdd 0 {vdd}
vvss vss 0 0
vclk clk_drive 0 pulse(0 {vdd} {tdel} {tedge} {tedge} {tper/2-tedge} {tper})
rswitch ppf_outp pad 1.6k
cpad pad 0 5p

* the pad's time constant is near 1.35 us, so run 30 periods and measure the last ones
.ic v(ppf_outp)={vdd/2} v(ppf_outn)={vdd/2} v(pad)={vdd/2}
.option reltol=1e-4
.tran 0.2n {tdel+tedge+30*tper} 0 0.2n

.control
run
meas tran t_edge when v(clk_drive)=1.65 rise=1 from=13.88e-6
meas tran t_pad when v(pad)=1.65 rise=1 from=13.88e-6
meas tran t_diff when v(ppf_outp)=v(ppf_outn) rise=1 from=13.88e-6
meas tran pad_max max v(pad) from=13.88e-6
meas tran pad_min min v(pad) from=13.88e-6
let pad_phase_deg = (t_pad - t_edge)*360*1.90986e6
let diff_phase_deg = (t_diff - t_edge)*360*1.90986e6
print pad_phase_deg diff_phase_deg
.endc
.end
