ditvlna whole circuit: power-up, self-trim and a 61 GHz tone
.include $ROOT/ip/ditvlna.sp
.include $ROOT/ip/ditvlna_analog.sp
.include $ROOT/ip/ditvlna_rf.sp

* bench timing, repeated as numbers in the control block
.param trise=1u trel=1.5u tclk=100n
.param ttone=7.91u

* device under test
x1 INP INN OUTP OUTN VCC1 VCC2 VDD 0 IREF CLK RST_N DONE ditvlna

* supplies ramp up from zero, one source a pin
vcc1 VCC1S 0 pwl(0 0 {trise} {vdd})
vcc2 VCC2S 0 pwl(0 0 {trise} {vdd})
vdd VDDS 0 pwl(0 0 {trise} {vdd})

* package and board, 0.5 nH and 0.3 ohm a supply pin
lvcc1 VCC1S VCC1L 0.5n
rvcc1 VCC1L VCC1 0.3
lvcc2 VCC2S VCC2L 0.5n
rvcc2 VCC2L VCC2 0.3
lvdd VDDS VDDL 0.5n
rvdd VDDL VDD 0.3

* bench reference
iref 0 IREF pwl(0 0 {trise} 50u)

* 10 MHz clock and reset, 200 ps edges behind 50 ohm
vclk CLKS 0 pulse(0 {vdd} {tclk/2} 200p 200p {tclk/2 - 200p} {tclk})
rclk CLKS CLK 50
vrst RSTS 0 pwl(0 0 {trel} 0 {trel + 200p} {vdd})
rrst RSTS RST_N 50

* 61 GHz tone at -40 dBm available, 100 ohm differential source
.param vtone={sqrt(8*100*1e-7)}
vsp SP 0 sin(0 {vtone/2} 61e9 {ttone})
vsn SN 0 sin(0 {-vtone/2} 61e9 {ttone})
rsp SP INP 50
rsn SN INN 50

* Breakpoints every 0.5 ps over the tone hold the time step fine there only,
* because a maximum step for the whole run would cost hours.
vgrid GRID 0 pulse(0 1m {ttone} 0.5p 0.5p 0.5p 2p)
rgrid GRID 0 1k

* mixer load
rload OUTP OUTN 100
cload OUTP OUTN 30f

.control
set num_threads=1
let tclk = 100n
let tread = 7.9u
let tstop = 7.9112u
let tfit = 7.9107u
let tfrom = tread - tclk
tran 1n $&tstop 0 1n

* currents over the last clock period before the read
meas tran i1 avg i(vcc1) from=$&tfrom to=$&tread
meas tran i2 avg i(vcc2) from=$&tfrom to=$&tread
meas tran i3 avg i(vdd) from=$&tfrom to=$&tread
let stage1_ma = -i1 * 1e3
let stage2_ma = -i2 * 1e3
let stage1_error_pct = 100 * (stage1_ma / 1.0 - 1)
let stage2_error_pct = 100 * (stage2_ma / 10 - 1)
let trim_error_pct = max(abs(stage1_error_pct), abs(stage2_error_pct))
* power at the pins, so the package's drop is left out
meas tran vpin1 find v(VCC1) at=$&tread
meas tran vpin2 find v(VCC2) at=$&tread
meas tran vsupply find v(VDD) at=$&tread
let power_mw = -(i1 * vpin1 + i2 * vpin2 + i3 * vsupply) * 1e3
echo "stage1_ma = $&stage1_ma"
echo "stage2_ma = $&stage2_ma"
echo "stage1_error_pct = $&stage1_error_pct"
echo "stage2_error_pct = $&stage2_error_pct"
echo "trim_error_pct = $&trim_error_pct"
echo "power_mw = $&power_mw"

* final code and DONE at the read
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

* last half nanosecond of the tone for the gain fit
let last = length(time) - 1
let first = last
let steps = 0
while (time[first] gt tfit) and (first gt 0) and (steps lt 200000)
  let first = first - 1
  let steps = steps + 1
end
let window_time = time[first,last]
let window_out = v(OUTP)[first,last] - v(OUTN)[first,last]
let window_src = v(SP)[first,last] - v(SN)[first,last]
* Time is written from the start of the window, because absolute times near 7.9 us
* print too coarsely to keep the breakpoint steps apart.
setplot new
let time = tran1.window_time - tran1.window_time[0]
settype time time
setscale time
let vout = tran1.window_out
let vsrc = tran1.window_src
set wr_singlescale
set wr_vecnames
wrdata tone.dat vout vsrc
.endc
.end
