comparator threshold under clocking, real sense network
.param ilo=3.984m ihi=4.016m

* supplies and reference
vdd vdd 0 dc {vdd}
iref vdd iref dc 50u
xreference iref sref pg regulator_bias comparator_bias vdd 0 reference
* regulator bias input, the PMOS diode that the regulator has there
xregulator_bias_load regulator_bias regulator_bias vdd vdd sg13_lv_pmos w=16u l=1u ng=8 as=3.34p ad=3.34p ps=21.34u pd=21.34u

* sense network and comparator
xsense sref srep vdd 0 sense
xcomparator srep sref clkc dec comparator_bias vdd 0 comparator

* replica current, ramped slowly from below the reference to above it
irep srep 0 dc 4m pwl(0 {ilo} 20u {ihi})

* 10 MHz clock through a standard-cell buffer
vclock clock_in 0 pulse(0 {vdd} 95n 100p 100p 49.9n 100n)
xclock clkc clock_in vdd 0 sg13g2_buf_1

* decision load, one standard-cell input
xdec_load dec_n dec vdd 0 sg13g2_inv_1

.control
* find the static threshold, where the two sense drops are equal
dc irep 3.8m 4.2m 0.2u
let vdiff = v(sref) - v(srep)
meas dc istatic when vdiff=0 > /dev/null
let static_ua = istatic * 1e6
echo "threshold_static_ua = $&static_ua"

* centre a ramp of plus and minus one LSB (16 uA) on it
let low = istatic - 16u
let high = istatic + 16u
set static_value = $&istatic
set low_value = $&low
set high_value = $&high
alterparam ilo = $low_value
alterparam ihi = $high_value
reset
tran 1n 20.2u 0 1n

* the first decision that the replica is larger
meas tran tflip when v(dec)=0.6 rise=1 from=0.5u > /dev/null
let ramp = $low_value + ($high_value - $low_value) * tflip / 20u
let ramp_ua = ramp * 1e6
echo "threshold_ramp_ua = $&ramp_ua"
let error = abs(ramp - $static_value) / 16u
echo "threshold_error_lsb = $&error"
.endc
.end
