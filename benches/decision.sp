* decision: comparator decision time with 1 mV and 0.1 mV at VDD/2 common mode, and its reset
.param tclk=100n thigh=40n tedge=200p vcm={vdd/2}

xdut vdd vss clk_drive clk_cmp ppf_outp ppf_outn drv_p drv_n cmp_outp cmp_outn ppf_core
vvdd vdd 0 {vdd}
vvss vss 0 0
vdrive clk_drive 0 0
btemp temp_c 0 v=temper

* the inputs are forced, and change sign and size while the comparator is reset
vinp ppf_outp 0 pwl(0 {vcm+0.5m} 120n {vcm+0.5m} 121n {vcm-0.5m} 220n {vcm-0.5m} 221n {vcm+0.05m}
+ 320n {vcm+0.05m} 321n {vcm-0.05m})
vinn ppf_outn 0 pwl(0 {vcm-0.5m} 120n {vcm-0.5m} 121n {vcm+0.5m} 220n {vcm+0.5m} 221n {vcm-0.05m}
+ 320n {vcm-0.05m} 321n {vcm+0.05m})
vcmp clk_cmp 0 pulse(0 {vdd} {tclk/2} {tedge} {tedge} {thigh} {tclk})
cloadp cmp_outp 0 10f
cloadn cmp_outn 0 10f

.option reltol=1e-4
.tran 20p 440n 0 100p

.control
run
wrdata decision.dat v(clk_cmp) v(cmp_outp) v(cmp_outn) v(xdut.cmp_dp) v(xdut.cmp_dn) v(temp_c)
.endc
.end
