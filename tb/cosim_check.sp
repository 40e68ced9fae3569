flaquad_ctrl co-simulation check

* clk8 of a 600 MHz reference, rising at 5 ns + k * 13.333 ns, and the enable between k = 1 and 2
vclk clk8 0 pulse(0 1.2 5n 50p 50p 6.617n 13.333n)
vrst rst_n 0 pwl(0 0 20n 0 20.05n 1.2)

* detector pattern: q20 to q29 high, so the count is 30 (band 5)
vhigh vh 0 1.2
vlow vl 0 0

* lo for one clk8 sample (k = 17) after run, the other detector pins low
vlo lo 0 pwl(0 0 228n 0 228.05n 1.2 240n 1.2 240.05n 0)
vhi hi 0 0
vearly early 0 0
vlate late 0 0
vharm harm 0 0
vqsign qsign 0 0

* the wrapper ports fill each list in their declared order, each from its top bit down; the
* register port is idle (we, wdata, addr low) and ref_ok is high
aadc [
+ vl vl vl vl vl vl vl vl vl vl vl vl vl vl vl vl vl vl vl vl vl vl vl vl vl vl vl vl vl vl vl
+ vl vl vl vh vh vh vh vh vh vh vh vh vh vl vl vl vl vl vl vl vl vl vl vl vl vl vl vl vl vl vl
+ vl vl qsign harm late early lo hi rst_n clk8
+ vl vl vl vl vl vl vl vl vl vl vl vl vl vh ]
+ [
+ d_td63 d_td62 d_td61 d_td60 d_td59 d_td58 d_td57 d_td56 d_td55 d_td54 d_td53 d_td52 d_td51
+ d_td50 d_td49 d_td48 d_td47 d_td46 d_td45 d_td44 d_td43 d_td42 d_td41 d_td40 d_td39 d_td38
+ d_td37 d_td36 d_td35 d_td34 d_td33 d_td32 d_td31 d_td30 d_td29 d_td28 d_td27 d_td26 d_td25
+ d_td24 d_td23 d_td22 d_td21 d_td20 d_td19 d_td18 d_td17 d_td16 d_td15 d_td14 d_td13 d_td12
+ d_td11 d_td10 d_td9 d_td8 d_td7 d_td6 d_td5 d_td4 d_td3 d_td2 d_td1 d_td0 d_qsign d_harm
+ d_late d_early d_lo d_hi d_rst_n d_clk8 d_we d_wdata7 d_wdata6 d_wdata5 d_wdata4 d_wdata3
+ d_wdata2 d_wdata1 d_wdata0 d_addr3 d_addr2 d_addr1 d_addr0 d_ref_ok ] adcb
.model adcb adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)

actrl [
+ d_td63 d_td62 d_td61 d_td60 d_td59 d_td58 d_td57 d_td56 d_td55 d_td54 d_td53 d_td52 d_td51
+ d_td50 d_td49 d_td48 d_td47 d_td46 d_td45 d_td44 d_td43 d_td42 d_td41 d_td40 d_td39 d_td38
+ d_td37 d_td36 d_td35 d_td34 d_td33 d_td32 d_td31 d_td30 d_td29 d_td28 d_td27 d_td26 d_td25
+ d_td24 d_td23 d_td22 d_td21 d_td20 d_td19 d_td18 d_td17 d_td16 d_td15 d_td14 d_td13 d_td12
+ d_td11 d_td10 d_td9 d_td8 d_td7 d_td6 d_td5 d_td4 d_td3 d_td2 d_td1 d_td0 d_qsign d_harm
+ d_late d_early d_lo d_hi d_rst_n d_clk8 d_we d_wdata7 d_wdata6 d_wdata5 d_wdata4 d_wdata3
+ d_wdata2 d_wdata1 d_wdata0 d_addr3 d_addr2 d_addr1 d_addr0 d_ref_ok ]
+ [
+ d_trim3_5 d_trim3_4 d_trim3_3 d_trim3_2 d_trim3_1 d_trim3_0 d_trim2_5 d_trim2_4 d_trim2_3
+ d_trim2_2 d_trim2_1 d_trim2_0 d_trim1_5 d_trim1_4 d_trim1_3 d_trim1_2 d_trim1_1 d_trim1_0
+ d_trim0_5 d_trim0_4 d_trim0_3 d_trim0_2 d_trim0_1 d_trim0_0 d_lost d_rail d_no_transition
+ d_chop d_sel1 d_sel0 d_lock d_bias_en d_td_en d_preset d_run d_band2 d_band1 d_band0
+ d_rdata7 d_rdata6 d_rdata5 d_rdata4 d_rdata3 d_rdata2 d_rdata1 d_rdata0 d_band_gap d_otrim5
+ d_otrim4 d_otrim3 d_otrim2 d_otrim1 d_otrim0 d_cal d_load3 d_load2 d_load1 d_load0 ] ctrlm
.model ctrlm d_cosim simulation="ivlng" sim_args=["flaquad_ctrl_cosim.vvp"] delay=100p

adac [
+ d_trim3_5 d_trim3_4 d_trim3_3 d_trim3_2 d_trim3_1 d_trim3_0 d_trim2_5 d_trim2_4 d_trim2_3
+ d_trim2_2 d_trim2_1 d_trim2_0 d_trim1_5 d_trim1_4 d_trim1_3 d_trim1_2 d_trim1_1 d_trim1_0
+ d_trim0_5 d_trim0_4 d_trim0_3 d_trim0_2 d_trim0_1 d_trim0_0 d_lost d_rail d_no_transition
+ d_chop d_sel1 d_sel0 d_lock d_bias_en d_td_en d_preset d_run d_band2 d_band1 d_band0
+ d_rdata7 d_rdata6 d_rdata5 d_rdata4 d_rdata3 d_rdata2 d_rdata1 d_rdata0 d_band_gap d_otrim5
+ d_otrim4 d_otrim3 d_otrim2 d_otrim1 d_otrim0 d_cal d_load3 d_load2 d_load1 d_load0 ]
+ [
+ trim3_5 trim3_4 trim3_3 trim3_2 trim3_1 trim3_0 trim2_5 trim2_4 trim2_3 trim2_2 trim2_1
+ trim2_0 trim1_5 trim1_4 trim1_3 trim1_2 trim1_1 trim1_0 trim0_5 trim0_4 trim0_3 trim0_2
+ trim0_1 trim0_0 lost rail no_transition chop sel1 sel0 lock bias_en td_en preset run band2
+ band1 band0 rdata7 rdata6 rdata5 rdata4 rdata3 rdata2 rdata1 rdata0 band_gap otrim5 otrim4
+ otrim3 otrim2 otrim1 otrim0 cal load3 load2 load1 load0 ] dacb
.model dacb dac_bridge(out_low=0 out_high=1.2 t_rise=50p t_fall=50p)

.tran 100p 800n

.meas tran b0_early find v(band0) at=200n
.meas tran b1_early find v(band1) at=200n
.meas tran b2_early find v(band2) at=200n
.meas tran t_band when v(band0)=0.6 rise=1
.meas tran b0_run find v(band0) at=225n
.meas tran b1_run find v(band1) at=225n
.meas tran b2_run find v(band2) at=225n
.meas tran t_td_on when v(td_en)=0.6 rise=1
.meas tran t_td_off when v(td_en)=0.6 fall=1
.meas tran t_run when v(run)=0.6 rise=1
.meas tran t_step when v(run)=0.6 fall=1
.meas tran t_back when v(run)=0.6 rise=2
.meas tran b0_step find v(band0) at=300n
.meas tran b1_step find v(band1) at=300n
.meas tran b2_step find v(band2) at=300n
.meas tran preset_step find v(preset) at=250n
.meas tran t_lock when v(lock)=0.6 rise=1
.meas tran trim0_5 find v(trim0_5) at=790n
.meas tran trim0_4 find v(trim0_4) at=790n

.end
