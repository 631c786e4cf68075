# Review table

The project's table of the faults found in the plan: the design review of the plan (DR1 to DR8) and the second
review of the plan (S1, S2, from the issue "Cases from a second review of the plan"). Each has the test or run
that covers it and its status at the first cut (2026-12-22). "Run" means the run was made and read.

| ID | fault | test or run | status |
|---|---|---|---|
| DR1 | ngspice's gmin swamps the junction current | [spice] options gmin 1e-18, abstol 1e-16, chgtol 1e-19 in signoff/cuewell.toml; composition bench at tt, 25 and 125 C (docs/composition.md): junction current within 0.03 % of jss ad + jsws pd, 0.04 % move at gmin 1e-21 | covered: tt, ss_cold and ff_hot, 25 and 125 C (junction within 0.3 %, gmin move 0.045 % at most) |
| DR2 | the stack's middle node counts in k | composition bench measures k with N2's share of the middle node (1.29 to 1.38); schematic ad/as/pd/ps of a shared minimum middle diffusion in ip/sense_array.sp | partly covered: leak_search at ss and 125 C runs in signoff run; layout comes in the next issue |
| DR3 | the stack factor is small | composition bench at every corner, 25 and 125 C: s_min = 3.93 (ss, 125 C), rho = 0.769, rho/s_min = 0.196; rho k = 0.94 to 1.065 | partly covered: rho k leaves 1.0..1.1 at ss and tt 125 C, lowest codes (pending); leak_search at every corner runs in signoff run |
| DR4 | no trip code inside 0..31 at 25 C | trip bench prints trip_code, balance_code, error_codes and closest_ratio with 32 = none; at tt sample 1 and 2 both are 32 | covered for trip (30 of 30 samples at 32 = 32); the model bench (third issue) is open. The .dc sweep does not keep the comparator's hysteresis on ngspice 45 (docs/failures.md) |
| DR5 | closed-loop benches do not fit CI | trip is two .dc sweeps; only leak_search and power are closed-loop transients; leak_search at tt 25 C runs 6.2 ms of circuit time per CPU-minute (about 3.2 CPU-minutes a run) | covered; the CI time is in the README |
| DR6 | PW goes positive with VNEG absent or late | vneg_ok (detector, clamps, OK); sequence bench: VDD ramps of 10 us and 1 ms, VNEG open with 100 nF for 20 ms, VNEG collapse, reverse order; project rows sequence_pw and sequence_vneg at tt | covered at tt (pw_max 0.214 V); ss_cold 0.245 V and ff_hot 0.171 V from hand runs of the same deck; the sequence bench does not yet hold the sense array or the logic |
| DR7 | ATEST at -0.62 V forward-biases a VSS ESD diode | tester bench carries the pad's ESD diodes to VNEG and VDD only | bench built; the ff_hot run at code 31 is in signoff run |
| DR8 | tester mode needed the clock | rtl/search.sv: code = TMODE ? TCODE : code_q and TFLAG = TMODE & flag, combinational; tests/test_rtl.py has a tester-mode case with no clock edge; tester bench runs the sweep with CLK at 32 kHz and held low | covered in RTL; the tester bench's figures are in signoff run |
| S1 | VDD power-up can lift PW before the clamp works; the bench's load hid it | sequence bench with half the 200 pF (the deep-n-well share) to VDD and the 10 us ramp; vneg_ok has a start-up clamp (lvt NMOS in PW, gate coupled to VDD) that conducts from VDD of about 0.5 V | fixed: pw_max 0.214 V at tt |
| S2 | nothing switched the buffer off while VNEG is missing | bias has an OK input that cuts the buffer's currents (31 uA to 47 nA at tt); sequence bench leaves the missing VNEG open (100 nF only); project row sequence_vneg (max V(VNEG) at most 0.05 V) | fixed: vneg_max 1.5 uV at tt |

S2's figure: DR6 asks for max V(VNEG) < 0, which an open rail that starts at 0 V can't meet literally (it rises by
microvolts through leakage); the project's row bounds it at 0.05 V, far below the p-well's forward bias.
