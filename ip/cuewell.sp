* cuewell: the whole IP, the analog core with the search of rtl/search.sv through d_cosim (doc/design.md).
* The search is the Verilator model build/search_cosim.so, made by `make` from rtl/search_cosim.sv;
* its one input and one output vector are seen here bit by bit, MSB first (rtl/search_cosim.sv):
*   in  = {clk, rst_n, hold, tmode, vneg_ok, tcode4..tcode0, flag}    out = {boost, eq, tflag, code4..code0}
* The code bits CODE0..CODE4 are also the core's C0..C4. TMODE drives the core's test switch directly.
* eq (one clock after each decision) drives the core's EQ: the comparator's auto-zero (doc/design.md); boost (one
* clock after each change of the code, in tester mode and through a reset) the core's BOOST: the buffer's full bias.
* XSPICE bridges and d_cosim: 1 ns delay each (the defaults); the output bridge's edges 1 us (doc/failures.md).
.subckt cuewell VDD VSS VNEG VREFN IBIAS CLK RST_N HOLD TMODE TCODE0 TCODE1 TCODE2 TCODE3 TCODE4
+ PW ATEST TFLAG CODE0 CODE1 CODE2 CODE3 CODE4 SNSA SNSB
xcore VDD VSS VNEG VREFN IBIAS PW ATEST SNSA SNSB CODE0 CODE1 CODE2 CODE3 CODE4 flag TMODE ok eq boost
+ cuewell_core
* pins and the core's 0/VDD logic nodes into the digital domain, one threshold at vdd/2
ain [CLK RST_N HOLD TMODE ok TCODE4 TCODE3 TCODE2 TCODE1 TCODE0 flag]
+ [dclk drst_n dhold dtmode dok dtc4 dtc3 dtc2 dtc1 dtc0 dflag] cuewell_adc
.model cuewell_adc adc_bridge in_low={vdd/2} in_high={vdd/2}
asearch [dclk drst_n dhold dtmode dok dtc4 dtc3 dtc2 dtc1 dtc0 dflag]
+ [dboost deq dtflag dc4 dc3 dc2 dc1 dc0] null cuewell_search
.model cuewell_search d_cosim simulation="$ROOT/build/search_cosim.so"
* code bits, the test flag and eq out at 0/VDD
aout [dboost deq dtflag dc4 dc3 dc2 dc1 dc0] [boost eq TFLAG CODE4 CODE3 CODE2 CODE1 CODE0] cuewell_dac
.model cuewell_dac dac_bridge out_low=0 out_high={vdd} t_rise=1u t_fall=1u
.ends cuewell
