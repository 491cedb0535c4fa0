* offset: comparator input offset, by bisection of a differential input at VDD/2 common mode
.param vcm={vdd/2} tedge=200p

xdut vdd vss clk_drive clk_cmp ppf_outp ppf_outn drv_p drv_n cmp_outp cmp_outn ppf_core
vvdd vdd 0 {vdd}
vvss vss 0 0
vdrive clk_drive 0 0
btemp temp_c 0 v=temper

vinp ppf_outp 0 dc {vcm}
vinn ppf_outn 0 dc {vcm}
vcmp clk_cmp 0 pulse(0 {vdd} 5n {tedge} {tedge} 40n 100n)
cloadp cmp_outp 0 10f
cloadn cmp_outn 0 10f

.option reltol=1e-4
.tran 20p 25n 0 100p

.control
run
meas tran temp_c avg v(temp_c)
meas tran supply avg v(vdd)
let half = supply/2
set half = "$&half"

* Each pass decides one input. Every analysis makes a new plot, so the search keeps its
* bounds in shell variables. The window must hold the offset, and a result at its edge
* shows that it did not.
set low = -0.1
set high = 0.1
repeat 16
  let middle = ($low + $high)/2
  let plus = $half + middle/2
  let minus = $half - middle/2
  set middle = "$&middle"
  alter vinp dc = $&plus
  alter vinn dc = $&minus
  tran 20p 25n 0 100p
  meas tran outp find v(cmp_outp) at=24n
  meas tran outn find v(cmp_outn) at=24n
  if outp > outn
    set high = $middle
  else
    set low = $middle
  end
end
let vos_mv = 1000*($low + $high)/2
print vos_mv
.endc
.end
