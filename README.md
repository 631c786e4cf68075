# cue-well

**Who:** the integrator of an always-on domain on SKY130 (an automotive microcontroller's).
**Why:** leakage of the always-on NMOS is lowest at a reverse body bias that moves with process and temperature;
cue-well finds it on the chip and holds it.
**How:** a leakage-ratio monitor (after Neau and Roy, "Optimal Body Bias Selection for Leakage Improvement and
Process Compensation Over Different Technology Generations", ISLPED 2003, Section 3): an array of off
nfet_01v8_lvt singles and stacks in the deep-n-well p-well PW, a cascoded 2:1 PMOS mirror, a continuous-time
comparator, a tracking search in SystemVerilog, a 5-bit res_high_po string DAC and a Miller buffer that drives
PW from 0 to -0.62 V in 20 mV steps.
**What:** hand-written SPICE subcircuits (ip/), the search (rtl/), plain ngspice benches (benches/), the drawn
cells in Magic Tcl (layout/: sense array, mirror, comparator, DAC, buffer), a Verilog-A model of the monitor, DAC and buffer
(model/), the search's run through the stock OpenROAD flow (flow/), and the sign-off configurations
(signoff/). doc/design.md explains the design; doc/datasheet.md is the datasheet.

Every block is in transistors and meets its rows at every corner on the schematic; the sense array, mirror,
comparator, DAC and buffer are drawn, pass DRC and LVS, and the whole core is judged with their extracted
netlists, so that every row of the p-well's path (the DAC, the buffer and PW's load) is judged on layout. The model is
fitted at each corner from block simulations and judged against the transistors; the search has its
self-checking bench around the model, a reset test in Icarus and a routed run through the flow. With the balance
moved into the range by a bench's test current, the closed loop toggles at the balance at every corner, 25 and
125 C. What is still open is listed in signoff/pending, each row with its reason: chiefly the loop with VDD
ripple at ss_cold, 25 C, TFLAG's levels and the quiescent power against its 10 uW target at tt.

```
 IBIAS ->[bias]-- ib_cmp -->[comparator]-- flag --+-->[search.sv, d_cosim]-- code[4:0] -->[lshift x5]
            |                  ^A    ^B           |     ^CLK RST_N HOLD TMODE TCODE[4:0]      | VNEG..VDD
            |            +-----+-----+----+       +-> TFLAG (= flag in tester mode)            v
            |            | [mirror 2:1, cascoded] |      VREFN -0.62 V ->[dac: 31 R + NMOS tree]
            |            |  A |           | B     |                              | vdac
            |        [sense_array, nfet_01v8_lvt, |                              v
            |         DNW p-well = PW]            |      ib_buf ------------->[buffer: Miller, VDD..VNEG]
            +-- ib_buf -------------------------------------------------------^    | PW (200 pF)
   [vneg_ok: rail, IBIAS and VDD detector, PW clamps; OK cuts ib_buf, forces code 0; BAD holds the buffer off] [tswitch]-> ATEST
```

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

## Results

Every row is judged on the extracted netlists of the five drawn cells (sense array, mirror, comparator, DAC and
buffer, capacitance extracted); the other blocks come from ip/*.sp. The datasheet (doc/datasheet.md) gives
the figures over the corners with min, typ and max, and its plots. Runs (2026-12-23 and 24, this machine, 8
cores, `.ci/run` on a clean clone with an empty HOME; CPU is `time`'s user figure for the whole run):
- "ci11": commit 1bd3cb0 (trip and tester give a failed operating point's transient fallback 1 s, and the
  pending list restated), 2026-12-24 00:51: green in 1,243 s (20.7 minutes) and 7,791 CPU seconds, the same
  verdicts as ci10; each of its 294 values equals ci10's within one part in 10^4.
- "ci10": commit 8a65adf, 2026-12-24 00:18: green in 1,245 s (20.8 minutes) and 7,590 CPU seconds. SIGNOFF OPEN for the IP:
  36 of 38 spec items met, the two missed are the VDD-ripple items that signoff/pending lists; 3 of 3 planted
  faults caught. SIGNOFF PASS for the five cells (DRC 0, LVS match, each cell's own rows, the DAC's, buffer's
  and mirror's planted faults caught).
- "ci9": commit 4470a0f (the DAC and buffer drawn and extracted, trtol 50), 2026-12-23 23:39: green in 1,755 s and 10,316
  CPU seconds, with the same verdicts; each of its 294 values equals ci10's within one part in 10^4 (ci10
  changed only how the trip and in-range benches sweep their .dc points, and a planted fault).
- "ci8": commit 284b843 (the DAC and buffer from their schematics with estimated wire loads, trtol 7), 2026-12-23 22:15:
  green in 1,646 s and 10,555 CPU seconds; SIGNOFF OPEN (the same two items), the three drawn cells PASS.
- "x7", "x50": `signoff sim` of single benches on the design of ci9 at trtol 7 and 50, 2026-12-23 23:01 to 23:38
  (doc/attempts/ci_time.md, attempt 4).
- Earlier: "ci7" (c39fc94, 16:30, 1,766 s, 11,783 CPU s), "ci6" (f1f5e4c, 15:44, 2,051 s, 13,830 CPU s, red:
  three in-range items not yet listed), "ci5" (ce5d7ea, 12:42, 936 s, 6,394 CPU s), "ci4" (8b8f837, 11:45, 881
  s, 5,905 CPU s, before the rail, bias and VDD gates of vneg_ok), "ci3" (6bfd382, 03:28, 2,927 s on a slower
  machine), "ci2" (7718d78, 2026-12-22 23:06, 3,513 s); "first cut", "hb", "sch-trip", "sch-tester", "hd":
  schematic runs of 2026-12-22 (doc/crossings.md); "ds", "rec": the datasheet's plots and the model's records.

The locked rows, with the DAC and buffer from their schematics (ci8) and drawn and extracted (ci10), and the
margin left in ci10:

| row (limit) | DAC, buffer schematic: ci8 | DAC, buffer extracted: ci10 | margin |
|---|---|---|---|
| leak_at_settled (<= 15 %, every corner, 25 and 125 C) | 0 % (settled at 31, the minimum) | 0 % (settled at 31) | 15 % |
| trip_vs_balance (<= 1 code, 30 samples) | 0 codes: trip 32 = balance 32 (the code-32 convention) | 0 codes, the same | 1 code |
| buffer_settling (<= 20 us, ss_cold) | 9.952 us | 9.924 us | 10.08 us |
| buffer_phase_margin (>= 55 deg, 50 to 500 pF) | 64.73 deg (ff_hot, 500 pF) | 63.10 deg (ss_cold, 50 pF); 65.33 at ff_hot, 500 pF | 8.10 deg |
| pwell_error (<= 15 mV, 30 samples at each corner) | 6.554 mV (ff_hot; least 0.664) | 6.213 mV (ff_hot; least 0.664) | 8.79 mV |
| atest_error (<= 10 mV) | 0.1759 mV (ff_hot) | 0.1759 mV (ff_hot) | 9.82 mV |
| tflag_mismatch (0) | 0 codes | 0 codes | met |
| quiescent_power (<= 160 uW, tt) | 95.22 uW | 95.23 uW | 64.8 uW |
| leak_halved_125 (stretch, <= 0.5) | 0.2417 (ff_hot) | 0.2417 (ff_hot) | 0.258 |
| model_trip_agreement (<= 1 code) | 0 codes (model 32 = core 32) | 0 codes | 1 code |
| whole_circuit_tt (<= 15 %) | 0 % | 0 % | 15 % |
| sequence_pw (<= 0.3 V, 200 pF) | 0.2231 V (ss_cold) | 0.2227 V (ss_cold) | 0.077 V |
| sequence_vneg (<= 0.05 V) | 9.67 mV (ff_hot) | 9.69 mV (ff_hot) | 40.3 mV |
| logic_bench, logic_reset, flow_violations (0) | 0, 0, 0 | 0, 0, 0 (168 checks; 7014 bits) | met |
| flow_setup_slack, flow_hold_slack (>= 0 ns) | 897.75, 0.111 ns | 897.75, 0.111 ns | 897.75, 0.111 ns |

The project's rows (limits of its own, or the locked rows' conditions widened):

| row (limit) | ci8 | ci10 |
|---|---|---|
| trip_in_range (<= 1 code, 30 samples, 0.3 nA) | 1 code at most (0 in 28 samples, 1 in 2) | 0 codes in all 30 |
| trip_in_range_thirds, trip_balance_in_range (0.6, 0.14 nA) | 0 codes; balances 5 and 26 | 0 codes; balances 5 and 26 |
| loop_in_range (<= 1 code; balance 5, 15, 26; every corner, 25 and 125 C) | 1 code, settled, at all 18 points | 1 code, settled, at all 18 points |
| loop_in_range_levels (<= 1 code; balance 10 and 20, tt and ss_cold, 25 C) | 1 code, settled, at 4 of 4 (9/10, 19/20) | the same |
| loop_follows_down (<= 1 code; 26 falling to 15, every corner, 25 C) | 1 code, settled (14/15) | the same |
| loop_vdd_ripple (<= 1 code; +-10 mV at 1.1 kHz, balance 15, tt and ss_cold) | tt 1, settled; ss_cold 2, not settled | the same (pending) |
| tflag_levels (1..31 codes, tt and ff_hot) | 11 (tt), 13 (ff_hot) | 11, 13; ss_cold 0 (pending) |
| settle_pw_peak (<= 0.3 V, 200 and 500 pF) | 0.1887 V (ss_cold, 500 pF) | 0.1926 V (ss_cold, 500 pF) |
| sequence_pw_loads (<= 0.3 V, 50 and 500 pF) | 0.2678 V (ss_cold, 500 pF) | 0.2657 V (ss_cold, 500 pF) |
| sequence_vneg_current (<= 1 uA), sequence_ok_returns (1) | 0.784 uA (ff_hot); 1 | 0.774 uA (ff_hot); 1 |
| sequence_bias_missing_ok, _code (0), sequence_bias_late_returns (1) | 0, 0, 1 at every corner | the same |
| model_in_range (<= 1 code) | 0 codes at all six points | the same |
| model_pw_error (<= 15 mV, 125 C) | 1.346 mV (ff_hot) | 1.332 mV (ff_hot) |
| dac alone: largest tap error (<= 2 mV) | (not drawn) | 1.312 mV (ff_hot), 1.098 least |
| buffer alone: offset (<= 3 mV); phase margin at 500 pF (>= 60 deg) | (not drawn) | 0.050 mV (ss_cold); 64.50 deg (ff_hot) |
| mirror, comparator, sense array alone | ratio 0.0002 %, sigma 2.79 / 1.64 %; offset 4.01 mV, hysteresis 3.26 to 6.06 mV; I(A)/I(B) 0.023 % | the same |
| planted faults | a mirror unit lost, a DAC segment three units long, the search's step of the wrong sign: caught | a mirror unit lost (trip_balance_in_range), the level shifter's outputs exchanged (model_pw_error), the search's step of the wrong sign (logic_bench); the cells' layout faults (a mirror via, two DAC taps shorted, a buffer pair finger open: LVS): caught |

**On these cards no corner balances inside 0..31.** Total leakage falls with reverse bias at every corner, so
the minimum over the 32 codes is code 31 and, without help, the loop rails there: leak_at_settled,
whole_circuit_tt and leak_halved_125 hold with the loop railed, and trip_vs_balance holds only by the
convention "no trip (no balance) in 0..31 = code 32". The project's rows show the monitor deciding: a
bench-only test current from SNSB puts the balance in the lower, middle and upper third of the range and at
10 and 20 (doc/design.md, "The monitor where it decides").

CI's cost: ci11 took 20.7 minutes and 7,791 CPU seconds on 8 cores (ci10: 20.8 minutes, 7,590), under the 30
minutes and 9,000 CPU seconds that let a 2-core machine finish within CI's 120 minutes. Per bench in ci10 (run
folders' times, eight runs at once):
trip 1,882 s, inrange 1,540, dacbuf 1,402, sequence 682, leak_search 684, follow 398, model 304, settle 214,
tester 167, power 64 (doc/attempts/ci_time.md).

## Use, on a fresh machine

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
- benches/: one deck a row (trip, settle, pm, dacbuf, tester, power, sequence, composition, vddstep, and the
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
