ditvlna sparam bench
.include $ROOT/ip/ditvlna_analog.sp
.include $ROOT/ip/ditvlna_rf.sp

.param bit5=0 bit4=0 bit3=0 bit2=0 bit1=0 bit0=0 half=0

x1 INP INN OUTP OUTN VCC1 VCC2 VDD 0 IREF CLKC DEC CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 HALF ditvlna_analog

* supplies and reference
vcc1 VCC1S 0 dc {vdd}
vcc2 VCC2S 0 dc {vdd}
vdd VDDS 0 dc {vdd}
iref 0 IREF dc 50u

* package and board, 0.5 nH and 0.3 ohm a supply pin
lvcc1 VCC1S VCC1L 0.5n
rvcc1 VCC1L VCC1 0.3
lvcc2 VCC2S VCC2L 0.5n
rvcc2 VCC2L VCC2 0.3
lvdd VDDS VDDL 0.5n
rvdd VDDL VDD 0.3

* comparator clock held low, code and half-LSB from the bench
vclkc CLKC 0 dc 0
vcode5 CODE5 0 dc {bit5*vdd}
vcode4 CODE4 0 dc {bit4*vdd}
vcode3 CODE3 0 dc {bit3*vdd}
vcode2 CODE2 0 dc {bit2*vdd}
vcode1 CODE1 0 dc {bit1*vdd}
vcode0 CODE0 0 dc {bit0*vdd}
vhalf HALF 0 dc {half*vdd}

* input ports on the pins, the macro blocks DC itself
vp1 INP 0 dc 0 ac 1 portnum 1 z0 50
vp2 INN 0 dc 0 ac 1 portnum 2 z0 50

* output ports through DC blocks, since OUTP and OUTN sit at VCC2
vp3 P3 0 dc 0 ac 1 portnum 3 z0 50
vp4 P4 0 dc 0 ac 1 portnum 4 z0 50
cblock3 P3 OUTP 1n
cblock4 P4 OUTN 1n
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

* sweep 1 to 110 GHz in 0.25 GHz steps
sp lin 437 1e9 110e9
set wr_singlescale
set wr_vecnames
wrdata sparam.dat s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
.endc
.end
