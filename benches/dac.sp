bias DAC regulation, VB loop gain and MSB settling
.include $ROOT/ip/ditvlna_rf.sp
.param tstep1=0.3u tstep2=1.3u

* supplies and bench reference
vdd VDD 0 dc {vdd}
vcc1 VCC1 0 dc {vdd}
vcc2 VCC2 0 dc {vdd}
iref VDD IREF dc 50u

* bias blocks as in the analog top, with the regulator output brought out
xreference IREF SREF PG REGULATOR_BIAS COMPARATOR_BIAS VDD 0 reference
xsense SREF SREP VDD 0 sense
xcomparator SREP SREF CLKC DEC COMPARATOR_BIAS VDD 0 comparator
xregulator VQM VSET REGULATOR_OUT REGULATOR_BIAS VDD 0 vb_regulator

* loop break at VB, voltage and current injection
vinject VB REGULATOR_OUT dc 0 ac 0
iinject 0 VB dc 0 ac 0

* RF section on the broken VB node
xrf INP INN OUTP OUTN VCC1 VCC2 VB VQM VSET SREP PG
+ CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 HALF VDD 0 ditvlna_rf

* RF source and mixer load, quiet
rsp INP 0 50
rsn INN 0 50
rload OUTP OUTN 100
cload OUTP OUTN 30f

* comparator clock idle, as after the trim
vclock CLOCK_IN 0 dc 0
xclock CLKC CLOCK_IN VDD 0 sg13g2_buf_1
xdec_load DEC_N DEC VDD 0 sg13g2_inv_1

* code lines through standard-cell buffers, full code first
* The MSB step rides on its own source so that its DC value can be altered apart from it.
vcode5 S5 0 dc {vdd}
vstep5 SS5 S5 pwl(0 0 {tstep1} 0 {tstep1 + 100p} {-vdd} {tstep2} {-vdd} {tstep2 + 100p} 0)
vcode4 S4 0 dc {vdd}
vcode3 S3 0 dc {vdd}
vcode2 S2 0 dc {vdd}
vcode1 S1 0 dc {vdd}
vcode0 S0 0 dc {vdd}
vhalf SH 0 dc {vdd}
xb5 CODE5 SS5 VDD 0 sg13g2_buf_1
xb4 CODE4 S4 VDD 0 sg13g2_buf_1
xb3 CODE3 S3 VDD 0 sg13g2_buf_1
xb2 CODE2 S2 VDD 0 sg13g2_buf_1
xb1 CODE1 S1 VDD 0 sg13g2_buf_1
xb0 CODE0 S0 VDD 0 sg13g2_buf_1
xbh HALF SH VDD 0 sg13g2_buf_1

* DAC output to the opposite rail, open unless altered
vshort SHORT 0 dc 0
rshort VSET SHORT 1e12

* copy of Rset that reads the DAC current at the real load
vcopy COPY 0 dc 0
xrcopy1 COPY COPY_MID 0 rppd w=5u l=6.28u
xrcopy2 COPY_MID 0 0 rppd w=5u l=6.28u

.control
* full code into the opposite rail
alter rshort = 1m
op
let rail = i(vshort)
set rail_value = $&rail

* full code into Rset, Qm's emitter and VB against their targets
alter rshort = 1e12
op
let vb_error_mv = 1000 * (v(vqm) - v(vset))
let vb_headroom_mv = 1000 * (v(vdd) - v(vb))
echo "vb_error_mv = $&vb_error_mv"
echo "vb_headroom_mv = $&vb_headroom_mv"

* DAC current at the real load, read on the copy at the same voltage
let vload = v(vset)
set vload_value = $&vload
alter vcopy dc = $vload_value
op
let load = -i(vcopy)
let droop = 100 * ($rail_value - load) / $rail_value
echo "droop_pct = $&droop"
alter vcopy dc = 0

* loop gain at VB at full code, voltage injection then current injection
* Each crossover starts at -1, because a failed meas keeps the old value and the
* margin would then describe the other code.
alter @vinject[acmag] = 1
ac dec 20 1k 1g
let tv = -v(regulator_out) / v(vb)
set voltage_plot = $curplot
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 20 1k 1g
let tv = {$voltage_plot}.tv
let ti = i(vinject) / (1 - i(vinject))
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_phase = cph(loop) * 180 / pi
let crossover_full = -1
meas ac crossover_full when loop_db=0 fall=1 > /dev/null
if crossover_full lt 0
  echo "error: the loop gain at full code does not cross 0 dB"
  quit 1
end
meas ac phase_full find loop_phase at=crossover_full > /dev/null
let loop_pm_full_deg = 180 + phase_full
echo "loop_pm_full_deg = $&loop_pm_full_deg"
set margin_full = $&loop_pm_full_deg
alter @iinject[acmag] = 0

* mid-scale code with the half-LSB cell on
alter vcode4 dc = 0
alter vcode3 dc = 0
alter vcode2 dc = 0
alter vcode1 dc = 0
alter vcode0 dc = 0

* the same loop gain at mid-scale
alter @vinject[acmag] = 1
ac dec 20 1k 1g
let tv = -v(regulator_out) / v(vb)
set voltage_plot = $curplot
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 20 1k 1g
let tv = {$voltage_plot}.tv
let ti = i(vinject) / (1 - i(vinject))
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_phase = cph(loop) * 180 / pi
let crossover_mid = -1
meas ac crossover_mid when loop_db=0 fall=1 > /dev/null
if crossover_mid lt 0
  echo "error: the loop gain at mid-scale does not cross 0 dB"
  quit 1
end
meas ac phase_mid find loop_phase at=crossover_mid > /dev/null
let loop_pm_mid_deg = 180 + phase_mid
echo "loop_pm_mid_deg = $&loop_pm_mid_deg"

* the worse of the two codes
let margin_full = $margin_full
let loop_pm_deg = min(margin_full, loop_pm_mid_deg)
echo "loop_pm_deg = $&loop_pm_deg"

* MSB off at 0.3 us and on again at 1.3 us, as tstep1 and tstep2 set
alter @iinject[acmag] = 0
tran 1n 2.3u 0 1n
meas tran before1 avg v(vb) from=0.2u to=0.3u > /dev/null
meas tran after1 avg v(vb) from=1.2u to=1.3u > /dev/null
meas tran after2 avg v(vb) from=2.2u to=2.3u > /dev/null
let quarter = abs(after1 - before1) / 32 / 4
let window1 = (time gt 0.3u) * (time lt 1.3u)
let window2 = (time gt 1.3u) * (time lt 2.3u)
let error1 = abs(v(vb) - after1) * window1
let error2 = abs(v(vb) - after2) * window2
meas tran settled1 when error1=quarter cross=last > /dev/null
meas tran settled2 when error2=quarter cross=last > /dev/null
let settle1 = (settled1 - 0.3u) * 1e9
let settle2 = (settled2 - 1.3u) * 1e9
let settle = settle1 * (settle1 ge settle2) + settle2 * (settle2 gt settle1)
echo "settle_ns = $&settle"
.endc
.end
