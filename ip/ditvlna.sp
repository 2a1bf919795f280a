* ditvlna macro top
.subckt ditvlna INP INN OUTP OUTN VCC1 VCC2 VDD VSS IREF CLK RST_N DONE

* analog section
xanalog INP INN OUTP OUTN VCC1 VCC2 VDD VSS IREF CLKC DEC
+ CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 HALF ditvlna_analog

* input buffers
xbuf_clk CLK_BUF CLK VDD VSS sg13g2_buf_2    ; drives the clock gate and the logic
xbuf_rst RST_BUF RST_N VDD VSS sg13g2_buf_1    ; one logic input
xbuf_dec DEC_BUF DEC VDD VSS sg13g2_buf_1    ; light load on the SR latch

* comparator clock gate
xgate CLKC CLK_BUF CMP_EN_BUF VDD VSS sg13g2_lgcp_1

* trim logic
aadc_in [CLK_BUF RST_BUF DEC_BUF] [clk_d rst_d dec_d] bridge_in
asar [clk_d rst_d dec_d]
+ [code5_d code4_d code3_d code2_d code1_d code0_d half_d done_d cmp_en_d] trim_sar
adac_out [code5_d code4_d code3_d code2_d code1_d code0_d half_d done_d cmp_en_d]
+ [CODE5_L CODE4_L CODE3_L CODE2_L CODE1_L CODE0_L HALF_L DONE_L CMP_EN_L] bridge_out

* Thresholds sit either side of mid-rail, and a level between them is ignored by the logic.
.model bridge_in adc_bridge in_low={0.45*vdd} in_high={0.55*vdd}
+ rise_delay=20p fall_delay=20p
* The delay stands for the clock-to-output time of the kit's flip-flops.
.model trim_sar d_cosim simulation="$ROOT/build/rtl/trim_sar.so" delay=250p
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ input_load=1f t_rise=80p t_fall=80p

* output buffers
xbuf_code5 CODE5 CODE5_L VDD VSS sg13g2_buf_1    ; DAC switch gates, static after DONE
xbuf_code4 CODE4 CODE4_L VDD VSS sg13g2_buf_1
xbuf_code3 CODE3 CODE3_L VDD VSS sg13g2_buf_1
xbuf_code2 CODE2 CODE2_L VDD VSS sg13g2_buf_1
xbuf_code1 CODE1 CODE1_L VDD VSS sg13g2_buf_1
xbuf_code0 CODE0 CODE0_L VDD VSS sg13g2_buf_1
xbuf_half HALF HALF_L VDD VSS sg13g2_buf_1
xbuf_done DONE DONE_L VDD VSS sg13g2_buf_4    ; drives the pin and its route
xbuf_cmp_en CMP_EN_BUF CMP_EN_L VDD VSS sg13g2_buf_1    ; one gate input, 50 ns to settle

* estimated wire loads
xw_clk CLK_BUF VSS cparasitic c=8f
xw_clkc CLKC VSS cparasitic c=12f             ; route to the comparator
xw_rst RST_BUF VSS cparasitic c=3f
xw_dec DEC VSS cparasitic c=6f                ; route from the comparator
xw_dec_buf DEC_BUF VSS cparasitic c=3f
xw_cmp_en CMP_EN_BUF VSS cparasitic c=3f
xw_code5 CODE5 VSS cparasitic c=10f           ; routes to the DAC switches
xw_code4 CODE4 VSS cparasitic c=10f
xw_code3 CODE3 VSS cparasitic c=10f
xw_code2 CODE2 VSS cparasitic c=10f
xw_code1 CODE1 VSS cparasitic c=10f
xw_code0 CODE0 VSS cparasitic c=10f
xw_half HALF VSS cparasitic c=10f
xw_done DONE VSS cparasitic c=20f             ; route to the macro pin
.ends ditvlna
