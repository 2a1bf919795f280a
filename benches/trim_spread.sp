ditvlna self-trim: power-up, trim and stage currents, without the tone
.include $ROOT/ip/ditvlna.sp
.include $ROOT/ip/ditvlna_analog.sp
.include $ROOT/ip/ditvlna_rf.sp

* bench timing, repeated as numbers in the control block
.param trise=1u trel=1.5u tclk=100n

* device under test
x1 INP INN OUTP OUTN VCC1 VCC2 VDD 0 IREF CLK RST_N DONE ditvlna

* supplies ramp up from zero, one source a pin
vcc1 VCC1 0 pwl(0 0 {trise} {vdd})
vcc2 VCC2 0 pwl(0 0 {trise} {vdd})
vdd VDD 0 pwl(0 0 {trise} {vdd})

* bench reference
iref 0 IREF pwl(0 0 {trise} 50u)

* 10 MHz clock and reset, 200 ps edges behind 50 ohm
vclk CLKS 0 pulse(0 {vdd} {tclk/2} 200p 200p {tclk/2 - 200p} {tclk})
rclk CLKS CLK 50
vrst RSTS 0 pwl(0 0 {trel} 0 {trel + 200p} {vdd})
rrst RSTS RST_N 50

* quiet 100 ohm differential source
rsp INP 0 50
rsn INN 0 50

* mixer load
rload OUTP OUTN 100
cload OUTP OUTN 30f

.control
set num_threads=1
let tclk = 100n
let tread = 7.9u
let tstop = 7.91u
let tfrom = tread - tclk
tran 1n $&tstop 0 1n

* currents over the last clock period before the read
meas tran i1 avg i(vcc1) from=$&tfrom to=$&tread
meas tran i2 avg i(vcc2) from=$&tfrom to=$&tread
let stage1_ma = -i1 * 1e3
let stage2_ma = -i2 * 1e3
let stage1_error_pct = 100 * (stage1_ma / 1.0 - 1)
let stage2_error_pct = 100 * (stage2_ma / 10 - 1)
let trim_error_pct = max(abs(stage1_error_pct), abs(stage2_error_pct))
echo "stage1_ma = $&stage1_ma"
echo "stage2_ma = $&stage2_ma"
echo "stage1_error_pct = $&stage1_error_pct"
echo "stage2_error_pct = $&stage2_error_pct"
echo "trim_error_pct = $&trim_error_pct"

* final code and DONE at the read
meas tran vsupply find v(VDD) at=$&tread
meas tran c5 find v(x1.CODE5) at=$&tread
meas tran c4 find v(x1.CODE4) at=$&tread
meas tran c3 find v(x1.CODE3) at=$&tread
meas tran c2 find v(x1.CODE2) at=$&tread
meas tran c1 find v(x1.CODE1) at=$&tread
meas tran c0 find v(x1.CODE0) at=$&tread
meas tran vdone find v(DONE) at=$&tread
let half = vsupply / 2
let trim_code = 32*(c5 gt half) + 16*(c4 gt half) + 8*(c3 gt half) + 4*(c2 gt half) + 2*(c1 gt half) + (c0 gt half)
let trim_code_edge = (trim_code eq 0) or (trim_code eq 63)
let done = vdone gt half
echo "trim_code = $&trim_code"
echo "trim_code_edge = $&trim_code_edge"
echo "done = $&done"
.endc
.end
