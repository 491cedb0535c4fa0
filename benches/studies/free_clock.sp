* free_clock: supply current with the comparator clocked at each crossing, freely at 16 f_drive, and held in reset
* `snipsize study` fills in the fields between at signs from design/sizes.toml.
.param fdrv=@FDRV@ tper={1/fdrv} tdel=1n tedge=200p thigh=40n vsharp=1m

xtrack vdd_track vss clk_drive track_clk track_p track_n track_drv_p track_drv_n track_outp track_outn ppf_core
xfree vdd_free vss clk_drive free_clk free_p free_n free_drv_p free_drv_n free_outp free_outn ppf_core
xidle vdd_idle vss clk_drive idle_clk idle_p idle_n idle_drv_p idle_drv_n idle_outp idle_outn ppf_core
vtrack vdd_track 0 {vdd}
vfree vdd_free 0 {vdd}
vidle vdd_idle 0 {vdd}
vvss vss 0 0
vclk clk_drive 0 pulse(0 {vdd} {tdel} {tedge} {tedge} {tper/2-tedge} {tper})
vidleclk idle_clk 0 0

* clocked at every crossing, as in the phase bench
bsign track_sign 0 v={vdd/2*(1+tanh((v(track_p)-v(track_n))/vsharp))}
rlag track_sign track_lag 1k
clag track_lag 0 {thigh/ln(2)/1k}
btrack track_clk 0 v={vdd/2*(1+tanh((abs(v(track_sign)-v(track_lag))-vdd/2)/(vdd/50)))}

* clocked freely, 16 edges per drive period
vfreeclk free_clk 0 pulse(0 {vdd} 7n {tedge} {tedge} {tper/32-tedge} {tper/16})

ctrack_p track_outp 0 10f
ctrack_n track_outn 0 10f
cfree_p free_outp 0 10f
cfree_n free_outn 0 10f
cidle_p idle_outp 0 10f
cidle_n idle_outn 0 10f

.ic v(track_p)={vdd*(0.5-@USTART@)} v(track_n)={vdd*(0.5+@USTART@)}
+ v(free_p)={vdd*(0.5-@USTART@)} v(free_n)={vdd*(0.5+@USTART@)}
+ v(idle_p)={vdd*(0.5-@USTART@)} v(idle_n)={vdd*(0.5+@USTART@)}
.option reltol=1e-4
.tran 50p {tdel+tedge+2*tper} 0 50p

.control
run
let stop = @SECOND_PERIOD@ + 1/@FDRV@
meas tran i_track avg i(vtrack) from=@SECOND_PERIOD@ to=$&stop
meas tran i_free avg i(vfree) from=@SECOND_PERIOD@ to=$&stop
meas tran i_idle avg i(vidle) from=@SECOND_PERIOD@ to=$&stop
let track_ua = -1e6*i_track
let free_ua = -1e6*i_free
let idle_ua = -1e6*i_idle
let charge_track_fc = 1e15*(i_idle - i_track)/(2*@FDRV@)
let charge_free_fc = 1e15*(i_idle - i_free)/(16*@FDRV@)
print track_ua free_ua idle_ua charge_track_fc charge_free_fc
.endc
.end
