# cue-well

cue-well is a leakage-ratio monitor with adaptive reverse body bias for the always-on domain of an automotive
microcontroller on SKY130. It measures, on the chip, where the leakage of the domain's off NMOS is least, and
holds the domain's deep-n-well p-well PW at that bias: an array of off nfet_01v8_lvt singles and stacks in the
p-well, a cascoded 2:1 PMOS mirror, an auto-zeroed comparator, a tracking search in SystemVerilog, a 5-bit
res_high_po string DAC and a two-stage Miller buffer that drives PW from 0 to -0.62 V in 20 mV steps (after
Neau and Roy, "Optimal Body Bias Selection for Leakage Improvement and Process Compensation Over Different
Technology Generations", ISLPED 2003, Section 3). The buffer rests on a keep bias of 0.8 uA and takes its full
bias for one clock after each change of the code (BOOST), so that the IP draws 5.8 uW from VDD and VNEG at
typical, and about 0.7 uW more from VREFN. It is for the integrator of an always-on domain; doc/design.md
explains the design and doc/datasheet.md is its datasheet.

```
 IBIAS ->[bias]-- ib_cmp -->[comparator]-- flag --+-->[search.sv, d_cosim]-- code[4:0] -->[lshift x5]
            |                  ^A    ^B           |   ^CLK RST_N HOLD TMODE TCODE[4:0]  |  | VNEG..VDD
            |            +-----+-----+----+       +-> TFLAG (= flag in tester mode)     |  v
            |            | [mirror 2:1, cascoded] |   EQ (auto-zero) <------------------+  VREFN -0.62 V
            |            |  A |           | B<-[bcomp: the code's kick on B]           |  [dac: 31 R + NMOS tree]
            |        [sense_array, nfet_01v8_lvt, |                                 BOOST    | vdac
            |         DNW p-well = PW]            |                          [lshift]-+      v
            +-- ib_buf -----------------------------------------------------> [buffer: Miller, VDD..VNEG,
                                                                                keep 0.8 uA | boost 8.8 uA]
   [vneg_ok: rail, IBIAS and VDD detector, release delay, PW clamps;                   | PW (50..500 pF)
    OK cuts ib_buf and forces code 0; BAD holds the buffer off]            [tswitch]-> ATEST
```

## Results

Every row of signoff/cuewell.toml (the locked specification table, then the project's own rows, marked
"project") as the clean-clone run **ci14** judged it: `.ci/run` on a clean clone of commit fc50678 with an empty
HOME, this machine (8 cores), 2026-12-24 22:45, green: 7,323 s and 47,430 CPU seconds (`time`'s user figure; the
unchanged benches took 2.2 to 4.5 times their run-folder times of ci12 on this day's machine, see signoff/pending,
ci-cpu). The sense array, mirror, comparator, DAC and buffer are judged on their extracted netlists (capacitance),
the other blocks from ip/*.sp. "worst" is the figure nearest its limit over every corner, load, sample and
temperature the row names. 3 of 3 planted faults caught; SIGNOFF PASS for the five drawn cells. The two missed
rows are on signoff/pending.

| row | limit | worst | where | status |
|---|---|---|---|---|
| leak_at_settled | <= 15 % | 0 % | tt temp=25 | met |
| trip_vs_balance | <= 1 codes | 0 codes | tt sample 1 | met |
| buffer_settling | <= 20 us | 15.7 us | ss_cold | met |
| buffer_phase_margin | >= 55  deg | 62.0 deg | ss_cold cload=5e-11 | met |
| pwell_error | <= 15 mV | 9.61 mV | ff_hot sample 17 | met |
| atest_error | <= 10 mV | 0.176 mV | ff_hot | met |
| tflag_mismatch | <= 0 codes | 0 codes | tt | met |
| quiescent_power | <= 160 uW | 5.84 uW | tt | met |
| leak_halved_125 | <= 0.5  | 0.242  | ff_hot temp=125 | met |
| model_trip_agreement | <= 1 codes | 0 codes | tt temp=25 | met |
| whole_circuit_tt | <= 15 % | 0 % | tt temp=25 | met |
| sequence_pw | <= 0.3 V | 0.223 V | ss_cold | met |
| sequence_vneg | <= 0.05 V | 0.00967 V | ff_hot | met |
| logic_bench | <= 0 checks | 0 checks | tt | met |
| logic_reset | <= 0 outputs | 0 outputs | tt | met |
| flow_violations | <= 0  | 0  | tt | met |
| flow_setup_slack | >= 0  ns | 897.6 ns | tt | met |
| flow_hold_slack | >= 0  ns | 0.121 ns | tt | met |
| trip_in_range (project) | <= 1 codes | 1 codes | tt itest=3e-10 sample 4 | met |
| trip_in_range_thirds (project) | <= 1 codes | 0 codes | tt itest=6e-10 | met |
| trip_balance_in_range (project) | >= 1 <= 31 code | 5 code | tt itest=6e-10 | met |
| loop_in_range (project) | <= 1 codes | 1 codes | tt level=1 temp=25 | met |
| loop_in_range_settled (project) | >= 1   | 1  | tt level=1 temp=25 | met |
| loop_in_range_levels (project) | <= 1 codes | 1 codes | tt level=4 temp=25 | met |
| loop_in_range_levels_settled (project) | >= 1   | 1  | tt level=4 temp=25 | met |
| loop_follows_down (project) | <= 1 codes | 1 codes | tt level=3 temp=25 to=2 | met |
| loop_follows_down_settled (project) | >= 1   | 1  | tt level=3 temp=25 to=2 | met |
| loop_vdd_ripple (project) | <= 1 codes | 2 codes | ss_cold level=2 ripple=10 temp=25 | **not met** |
| loop_vdd_ripple_settled (project) | >= 1   | 0  | tt level=2 ripple=10 temp=25 | **not met** |
| tflag_levels (project) | >= 1 <= 31 codes | 11 codes | tt | met |
| settle_pw_peak (project) | <= 0.3 V | 0.0436 V | ff_hot cload=5e-10 | met |
| sequence_pw_loads (project) | <= 0.3 V | 0.263 V | ss_cold cload=5e-10 | met |
| sequence_bias_missing_ok (project) | <= 0  | 0  | tt | met |
| sequence_bias_missing_code (project) | <= 0 code | 0 code | tt | met |
| sequence_bias_late_returns (project) | >= 1   | 1  | tt | met |
| sequence_vneg_current (project) | <= 1 uA | 0.812 uA | ff_hot | met |
| sequence_ok_returns (project) | >= 1   | 1  | tt | met |
| model_in_range (project) | <= 1 codes | 0 codes | tt temp=25 | met |
| model_pw_error (project) | <= 15 mV | 2.74 mV | ff_hot temp=125 | met |
| quiescent_power_low (project) | <= 10 uW | 5.84 uW | tt | met |
| quiescent_power_toggling (project) | <= 10 uW | 7.01 uW | tt level=2 temp=25 | met |
| sequence_ok_early (project) | <= 0  | 0  | tt | met |
| sequence_ok_early_loads (project) | <= 0  | 0  | tt cload=5e-11 | met |
| pwell_kick_recovery (project) | <= 200 us | 133.2 us | ff_hot | met |
| buffer_pm_keep (project) | >= 55  deg | 65.83 deg | ff_hot cload=5e-10 | met |
| buffer_pm_boost (project) | >= 55  deg | 65.36 deg | ss_cold cload=5e-11 | met |
| buffer_pm_boost_early (project) | >= 55  deg | 62.0 deg | ss_cold cload=5e-11 | met |

From the same run (bench settle, the full step 0 -> 31 -> 0 in two cases, BOOST as the search drives it with each
step judged 168 us into keep, and BOOST held high as in tester mode): PW's peak after the full step up (code 31 to 0)
at 500 pF is 0.023 V at ss_cold, 0.034 V at tt and 0.044 V at ff_hot (0.008, 0.011 and 0.018 V at 200 pF);
settling to 5 mV at 500 pF takes 25.6 us at ss_cold, 26.2 us at tt and 38.5 us at ff_hot (15.7, 17.0 and 22.1 us
at 200 pF; the locked row is at ss_cold, 200 pF).

**On these cards no corner balances inside 0..31.** Total leakage falls with reverse bias at every corner, so the
minimum over the 32 codes is code 31 and, without help, the loop rails there: leak_at_settled, whole_circuit_tt and
leak_halved_125 hold with the loop railed, and trip_vs_balance holds only by the convention "no trip (no balance)
in 0..31 = code 32". The project's rows show the monitor deciding: a bench-only test current from SNSB puts the
balance in the lower, middle and upper third of the range and at 10 and 20 (doc/design.md, "The monitor where it
decides"). Open items, each with its reason, are in signoff/pending: the loop with VDD ripple at ss_cold, a balance
just above a code boundary decided a code low at 25 C, CI's CPU cost over its aim of 9,000 s, and the n-well
monitor, not built. Every other run, and the history of runs, is in the datasheet's table of runs.

## Use, on a fresh machine

    make run     # the closed loop at typical: the settled code and the 32-code leakage sweep
    make test    # the sign-off: the drawn cells, the model, the tests, then `signoff run` on the IP and each cell

.ci/run installs what these need and runs both. Only a run whose last line is SIGNOFF PASS is signed off;
SIGNOFF OPEN means every miss is listed in signoff/pending with its reason.

## Key parameters

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDD | 1.62 | 1.8 | 1.98 | V |
| VNEG (negative rail, from outside) | -1.05 | -1.0 | -0.95 | V |
| VREFN (reference, after VNEG) | | -0.62 | | V |
| IBIAS | | 1 | | uA |
| CLK | | 32.768 | | kHz |
| temperature (leakage held from 25 C) | -40 | | 125 | C |
| PW range | -0.62 | | 0 | V |

## Signal interface

| signal | direction | domain | description |
|---|---|---|---|
| VDD, VSS, VNEG | supply | | 1.8 V, ground, -1.0 V rail |
| VREFN | input | analog | -0.62 V reference of the DAC's string |
| IBIAS | input | analog | 1 uA into the bias block |
| CLK, RST_N, HOLD | input | VDD | 32.768 kHz clock, reset to code 0, freeze the code (below 25 C) |
| TMODE, TCODE[4:0] | input | VDD | tester mode: code = TCODE, combinational, no clock needed |
| PW | output | VNEG..0 | the p-well bias, 200 pF nominal load (50 to 500 pF) |
| ATEST | output | analog | PW in tester mode, open otherwise; its pad's ESD diodes go to VNEG and VDD only |
| TFLAG | output | VDD | the comparator's flag in tester mode, 0 otherwise |
| CODE[4:0] | output | VDD | the code in use |
| SNSA, SNSB | analog | | probe ports of the sense nodes A and B |

## More commands

    make run     # the closed loop at typical: the settled code and the 32-code leakage sweep (builds the
                 # search and the drawn cells first; .ci/run runs it, then make test)
    make layout  # the drawn cells: build/layout/{mirror,comparator,sense_array,dac,buffer}.gds
    make model   # the Verilog-A model, model/cuewell.va, compiled by OpenVAF into build/cuewell.osdi
    make test    # what .ci/run calls: the drawn cells, the model, python3 -m pytest -q tests, then signoff
                 # run on signoff/cuewell.toml, signoff/mirror.toml, signoff/comparator.toml,
                 # signoff/sense_array.toml, signoff/dac.toml, signoff/buffer.toml
    make plots   # not CI: the datasheet's plots (doc/img/), from benches run through signoff sim (20 minutes)
    make records # not CI: the records made with the model (doc/records/)

`make` alone builds the search's Verilator model for ngspice's d_cosim into build/.

Tools it needs: ngspice 45 with XSPICE d_cosim and its vlnggen script, Verilator, OpenVAF (the model), Icarus
Verilog (the reset test), the OpenROAD flow scripts at $FLOW_HOME with OpenROAD and Yosys (the search's flow),
Magic with the kit's sky130A tech files, netgen and KLayout (for the sign-off's DRC, LVS and extraction), GNU
make, g++, Python 3 with numpy, scipy and pytest (and matplotlib for `make plots` and `make records` only),
the SKY130 kit under $PDK_ROOT, and `signoff`, the sign-off command of this machine.
Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means every miss is listed in
signoff/pending with its reason.

## Files

- ip/: one leaf block a file (sense_array, mirror, comparator, lshift, dac, buffer, bias, tswitch, vneg_ok, bcomp); the
  tops ip/cuewell_core.sp (analog) and ip/cuewell.sp (with the search through d_cosim).
- rtl/search.sv, rtl/search_cosim.sv: the tracking search and its one-vector wrapper for vlnggen.
- model/: cuewell.va (the Verilog-A model; its defaults are the typical fit) and fit.py (the fit from block
  simulations at a corner).
- flow/: the search through the stock OpenROAD flow on sky130hd (run.sh, config.mk, constraint.sdc) and the
  script that reads its figures.
- layout/: one Magic Tcl script a drawn cell (mirror, comparator, sense_array, dac, buffer) and their shared
  helpers.
- benches/: one deck a row (trip, settle, pm, kick, dacbuf, tester, power, sequence, composition, vddstep, and the
  drawn cells' mirror_ratio, comparator_trip, sense_ratio, dac_taps, buffer_alone), the command benches leak_search.py, inrange.py
  (also the bench follow: the balance moving down) and
  model.py with their shared monitor.py, the logic's benches logic.py (around the model) and reset.py (Icarus,
  with reset_tb.sv), and the leakage-minimum finder leakmin.py.
- signoff/: cuewell.toml (the IP, with the locked table cuewell.limits.toml), one configuration a drawn cell,
  and pending (what is not met or not built yet).
- tests/: the finder's and the search's tests; tests/cases/ (decks the project wrote); tests/faults/ (planted
  faults).
- doc/: design.md (the design), datasheet.md (the datasheet), design_review.rst (the review table),
  composition.md (the leakage composition and the choice of rho and k), crossings.md (the blocks at crossings
  of process, supply, temperature and passives), failures.md (design failures), attempts/ (attempts at rows
  that stay missed), records/ (runs too long for CI, made with the model), img/ (the drawn cells, the routed
  search and the datasheet's plots); plots.py and records.py generate the plots and the records.
