* cuewell_core: the analog core of cue-well, every leaf block wired as in the architecture.
* Not a sign-off cell: the benches .include it, and signoff supplies the leaf blocks' netlists.
* Code bits C0..C4, TMODE, FLAG and EQ are 0/VDD logic nodes; OK is high while the -1.0 V rail is good;
* EQ (from the search, one clock after each decision) shorts the comparator's inputs A and B.
* A = SNSA and B = SNSB are the sense nodes themselves, brought out as probe ports.
.subckt cuewell_core VDD VSS VNEG VREFN IBIAS PW ATEST SNSA SNSB C0 C1 C2 C3 C4 FLAG TMODE OK EQ
* sense: singles at A, stacks at B, all in the deep-n-well p-well PW (DNW tied to VDD)
xsense SNSA SNSB PW VSS VDD sense_array
* 2:1 cascoded PMOS mirror: P2 diode at B, P1 sources twice the stacks' leakage into A
xmir VDD SNSA SNSB mirror
* flag = 1 when V(A) > V(B); EQ shorts A to B
xcmp VDD VSS SNSA SNSB ibc EQ FLAG comparator
* bias currents from IBIAS; the buffer's current is cut while OK is low
xbias VDD VSS VNEG IBIAS OK ibc ibb bias
* code bits shifted to VNEG..VDD for the DAC's tree in its VNEG p-well
xls0 VDD VSS VNEG C0 d0 d0b lshift
xls1 VDD VSS VNEG C1 d1 d1b lshift
xls2 VDD VSS VNEG C2 d2 d2b lshift
xls3 VDD VSS VNEG C3 d3 d3b lshift
xls4 VDD VSS VNEG C4 d4 d4b lshift
xdac VDD VSS VNEG VREFN d0 d1 d2 d3 d4 d0b d1b d2b d3b d4b vdac dac
* unity follower driving the p-well; its output stage is held off by bad (high while the rail is bad)
xbuf VDD VNEG ibb vdac PW PW bad buffer
* tester mode: ATEST carries PW
xlst VDD VSS VNEG TMODE ten tenb lshift
xtsw VDD VSS VNEG ten PW ATEST tswitch
* rail detector and PW-to-VSS clamp; bad = NOT OK on VNEG..VDD, for the buffer
xok VDD VSS VNEG PW OK bad vneg_ok
.ends cuewell_core
