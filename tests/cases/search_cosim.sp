search through d_cosim in ngspice, with an ideal flag (tests/test_rtl.py)
* $ROOT is replaced by the project's root before the run, as signoff does in its decks.
* CLK runs 360 cycles (to 10.99 ms) and then stays low: tester mode and vneg_ok are checked with no clock.
vclk clk 0 pulse(0 1.8 0 10n 10n 15.2488u 30.5176u 360)
vrst rst_n 0 pwl(0 0 100u 0 100.01u 1.8)
vhold hold 0 0
vtm tmode 0 pwl(0 0 11.5m 0 11.501m 1.8 13m 1.8 13.001m 0 13.5m 0 13.501m 1.8)
vok ok 0 pwl(0 1.8 14m 1.8 14.001m 0)
* TCODE 21 (10101), then 10 (01010) from 12 ms
vtc4 tc4 0 pwl(0 1.8 12m 1.8 12.001m 0)
vtc3 tc3 0 pwl(0 0 12m 0 12.001m 1.8)
vtc2 tc2 0 pwl(0 1.8 12m 1.8 12.001m 0)
vtc1 tc1 0 pwl(0 0 12m 0 12.001m 1.8)
vtc0 tc0 0 pwl(0 1.8 12m 1.8 12.001m 0)
* the flag: 0 (code up) to 5 ms, 1 (code down) to 12.5 ms, then 0
vflag flag 0 pwl(0 0 5m 0 5.001m 1.8 12.5m 1.8 12.501m 0)
ain [clk rst_n hold tmode ok tc4 tc3 tc2 tc1 tc0 flag] [dclk drst dhold dtm dok dt4 dt3 dt2 dt1 dt0 dflag] adc
.model adc adc_bridge in_low=0.9 in_high=0.9
asearch [dclk drst dhold dtm dok dt4 dt3 dt2 dt1 dt0 dflag] [dbst deq dtf dc4 dc3 dc2 dc1 dc0] null srch
.model srch d_cosim simulation="$ROOT/build/search_cosim.so"
aout [dbst deq dtf dc4 dc3 dc2 dc1 dc0] [boost eq tflag c4 c3 c2 c1 c0] dac
.model dac dac_bridge out_low=0 out_high=1.8
.control
tran 2u 14.5m
let code = (16*v(c4) + 8*v(c3) + 4*v(c2) + 2*v(c1) + v(c0))/1.8
meas tran code_4m9 find code at=4.9m
meas tran code_11m find code at=11m
meas tran code_tester_21 find code at=11.6m
meas tran tflag_tester_1 find v(tflag) at=11.6m
meas tran code_tester_10 find code at=12.1m
meas tran tflag_tester_0 find v(tflag) at=12.6m
meas tran code_loop_back find code at=13.2m
meas tran tflag_loop find v(tflag) at=13.2m
meas tran code_tester_again find code at=13.9m
meas tran code_vneg_bad find code at=14.4m
.endc
.end
