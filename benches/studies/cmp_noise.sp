* cmp_noise: input-referred noise density of the comparator's input pair, and the time its first stage integrates
* `snipsize study` fills in the fields between at signs from design/sizes.toml and the comparator's sizes.
.param vcm={vdd/2} itail=100u tedge=200p

* operating point at the start of a decision: tail on, both first-stage nodes still at VDD
xtail tail gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=@CMP_TAIL_W@ l=@CMP_TAIL_L@
xinp dp inp tail 0 sky130_fd_pr__nfet_g5v0d10v5 w=@CMP_INPUT_W@ l=@CMP_INPUT_L@
xinn dn inn tail 0 sky130_fd_pr__nfet_g5v0d10v5 w=@CMP_INPUT_W@ l=@CMP_INPUT_L@
vgate gate 0 {vdd}
vdp vdd dp 0
vdn vdd dn 0
vsup vdd 0 {vdd}
vinp inp 0 {vcm}
vinn inn 0 {vcm}

* The same pair with its tail as an ideal current at that bias, because the kit gives a
* fully-on tail switch negative thermal noise. Its loads are noiseless.
xnp np ninp ntail 0 sky130_fd_pr__nfet_g5v0d10v5 w=@CMP_INPUT_W@ l=@CMP_INPUT_L@
xnn nn ninn ntail 0 sky130_fd_pr__nfet_g5v0d10v5 w=@CMP_INPUT_W@ l=@CMP_INPUT_L@
ibias ntail 0 {itail}
rnp vdd np 500 noisy=0
rnn vdd nn 500 noisy=0
vninp ninp 0 dc {vcm} ac 1
vninn ninn 0 {vcm}

* the comparator itself, deciding 1 mV, for the time its first stage integrates
xdut vdd 0 drive clk_cmp cmp_inp cmp_inn drv_p drv_n cmp_outp cmp_outn ppf_core
vdrive drive 0 0
vcinp cmp_inp 0 {vcm+0.5m}
vcinn cmp_inn 0 {vcm-0.5m}
vclk clk_cmp 0 pulse(0 {vdd} 5n {tedge} {tedge} 40n 100n)
cloadp cmp_outp 0 10f
cloadn cmp_outn 0 10f
.tran 10p 20n 0 10p

.control
op
let itail_a = i(vdp) + i(vdn)
alterparam itail = $&itail_a
reset
op
let gm_s = @m.xnp.msky130_fd_pr__nfet_g5v0d10v5[gm]
let id_a = @m.xnp.msky130_fd_pr__nfet_g5v0d10v5[id]
print gm_s
print id_a
noise v(np,nn) vninp dec 10 1e8 1e9
let density = noise2.inoise_spectrum[length(noise2.inoise_spectrum)-1]^2
print density
tran 10p 20n 0 10p
let release = mean(v(vdd)) - @SWING@
meas tran t_tail when v(xdut.cmp_clk)=@HALF_VDD@ rise=1
meas tran t_node when v(xdut.cmp_dp)=$&release fall=1
let integration_s = t_node - t_tail
print integration_s
.endc
.end
