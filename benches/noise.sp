ditvlna noise bench
.include $ROOT/ip/ditvlna_analog.sp
.include $ROOT/ip/ditvlna_rf.sp

.param bit5=0 bit4=0 bit3=0 bit2=0 bit1=0 bit0=0 half=0

x1 INP INN OUTP OUTN VCC1 VCC2 VDD 0 IREF CLKC DEC CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 HALF ditvlna_analog

* supplies and reference
vcc1 VCC1S 0 dc {vdd}
vcc2 VCC2S 0 dc {vdd}
vdd VDDS 0 dc {vdd}
iref 0 IREF dc 50u

* package and board, 0.5 nH and 0.3 ohm a supply pin, noiseless as the source
lvcc1 VCC1S VCC1L 0.5n
rvcc1 VCC1L VCC1 0.3 noisy=0
lvcc2 VCC2S VCC2L 0.5n
rvcc2 VCC2L VCC2 0.3 noisy=0
lvdd VDDS VDDL 0.5n
rvdd VDDL VDD 0.3 noisy=0

* comparator clock held low, code and half-LSB from the bench
vclkc CLKC 0 dc 0
vcode5 CODE5 0 dc {bit5*vdd}
vcode4 CODE4 0 dc {bit4*vdd}
vcode3 CODE3 0 dc {bit3*vdd}
vcode2 CODE2 0 dc {bit2*vdd}
vcode1 CODE1 0 dc {bit1*vdd}
vcode0 CODE0 0 dc {bit0*vdd}
vhalf HALF 0 dc {half*vdd}

* differential source, its resistors noiseless so that only the amplifier is counted
vsrc SP SN dc 0 ac 1
rsp SP INP 50 noisy=0
rsn SN INN 50 noisy=0
rdc SN 0 1g noisy=0

* differential load
rload OUTP OUTN 100 noisy=0
cload OUTP OUTN 30f

.control
* Switch off the transient fallback so that a failed operating point stops the run.
optran 1 1 1 0 1u 0

* search the code from the MSB, one operating point a bit
setplot const
let code = 0
let converged = 0
foreach bit 5 4 3 2 1 0
  alterparam bit$bit = 1
  reset
  op
  * A failed operating point leaves an empty plot, so this line fails and the count stays.
  let const.converged = const.converged + 1 + 0 * v(x1.srep)
  if v(x1.srep) < v(x1.sref)
    alterparam bit$bit = 0
  else
    let const.code = const.code + 2^$bit
  end
end
let code = const.code
let edge = (code eq 0) or (code eq 63)
let ops = const.converged
if ops < 6
  echo "trim search: an operating point did not converge"
  quit 1
end
echo "trim_code = $&code"
echo "trim_code_edge = $&edge"

* turn the half-LSB cell on
alterparam half = 1
reset

* noise referred to the source EMF, 58 to 64 GHz in 0.25 GHz steps
noise v(OUTP,OUTN) vsrc lin 25 58e9 64e9
setplot previous
set wr_singlescale
set wr_vecnames
wrdata noise.dat inoise_spectrum
.endc
.end
