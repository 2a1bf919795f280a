* ditvlna trim logic with a stand-in analog section
.include $ROOT/ip/ditvlna.sp

.param threshold_code=32
.param period=100n

* Stand-in for the analog top, test only. DEC is high while the code is above the
* threshold, and it is latched on the rising edge of CLKC like the SR latch.
.subckt ditvlna_analog INP INN OUTP OUTN VCC1 VCC2 VDD VSS IREF CLKC DEC
+ CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 HALF
bcode value 0 v = 32*(v(CODE5) > 0.5*vdd) + 16*(v(CODE4) > 0.5*vdd)
+ + 8*(v(CODE3) > 0.5*vdd) + 4*(v(CODE2) > 0.5*vdd)
+ + 2*(v(CODE1) > 0.5*vdd) + (v(CODE0) > 0.5*vdd)
rvalue value 0 1meg
bwant want 0 v = vdd*(v(value) > threshold_code + 0.5)
aadc [want CLKC] [want_d clkc_d] standin_in
aflop want_d clkc_d null null dec_d null standin_flop
adac [dec_d] [dec_l] standin_out
rdec dec_l DEC 2k
cdec DEC VSS 5f
.model standin_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
.model standin_flop d_dff clk_delay=100p set_delay=100p reset_delay=100p ic=0
.model standin_out dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

* gate loads of the DAC switches and the comparator clock
ccode5 CODE5 VSS 20f
ccode4 CODE4 VSS 20f
ccode3 CODE3 VSS 20f
ccode2 CODE2 VSS 20f
ccode1 CODE1 VSS 20f
ccode0 CODE0 VSS 20f
chalf HALF VSS 20f
cclkc CLKC VSS 30f
riref IREF VSS 10k
.ends ditvlna_analog

* supplies
vdd vdd_src 0 dc {vdd}
rvdd vdd_src vdd 0.5
cvdd vdd 0 100p
vcc1 vcc1 0 dc {vdd}
vcc2 vcc2 0 dc {vdd}

* clock and reset through 50 ohm, 1 ns edges
vclk clk_src 0 pulse(0 {vdd} {period/2} 1n 1n {period/2 - 1n} {period})
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 1.03u 0 1.031u {vdd})
rrst rst_src rst_n 50

* macro
xdut inp inn outp outn vcc1 vcc2 vdd 0 iref clk rst_n done ditvlna
rinp inp 0 50
rinn inn 0 50
routp outp vcc2 50
routn outn vcc2 50
cdone done 0 100f

.control
set num_threads=1
tran 200p 7.5u 0 1n

* reset state and DONE time
meas tran r5 find v(xdut.code5) at=1.0u
meas tran r4 find v(xdut.code4) at=1.0u
meas tran r3 find v(xdut.code3) at=1.0u
meas tran r2 find v(xdut.code2) at=1.0u
meas tran r1 find v(xdut.code1) at=1.0u
meas tran r0 find v(xdut.code0) at=1.0u
meas tran done_reset find v(done) at=1.0u
meas tran t_done when v(done)=0.6 rise=1
let done_cycle = (t_done - 1.031u) / 100n
echo "done_cycle = $&done_cycle"

* code 64 cycles after release
meas tran c5 find v(xdut.code5) at=7.43u
meas tran c4 find v(xdut.code4) at=7.43u
meas tran c3 find v(xdut.code3) at=7.43u
meas tran c2 find v(xdut.code2) at=7.43u
meas tran c1 find v(xdut.code1) at=7.43u
meas tran c0 find v(xdut.code0) at=7.43u
meas tran half_end find v(xdut.half) at=7.43u
let final_code = 32*(c5 gt 0.6) + 16*(c4 gt 0.6) + 8*(c3 gt 0.6) + 4*(c2 gt 0.6) + 2*(c1 gt 0.6) + (c0 gt 0.6)
echo "final_code = $&final_code"
let reset_code = 32*(r5 gt 0.6) + 16*(r4 gt 0.6) + 8*(r3 gt 0.6) + 4*(r2 gt 0.6) + 2*(r1 gt 0.6) + (r0 gt 0.6)
echo "reset_code = $&reset_code"
let half_on = half_end gt 0.6
echo "half_on = $&half_on"
let done_low_in_reset = done_reset lt 0.6
echo "done_low_in_reset = $&done_low_in_reset"

* comparator clock pulses, all of them before DONE
let above = v(xdut.clkc) gt 0.6
let points = length(above)
let later = above[1,points-1]
let earlier = above[0,points-2]
let rises = later * (1 - earlier)
let clkc_pulses = mean(rises) * (points - 1)
echo "clkc_pulses = $&clkc_pulses"
meas tran t_last_clkc when v(xdut.clkc)=0.6 fall=last
let clkc_after_done = t_last_clkc gt t_done
echo "clkc_after_done = $&clkc_after_done"
.endc
.end
