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
core in Magic Tcl (layout/: sense array, mirror, comparator), and the sign-off configurations (signoff/).
doc/design.md explains the design.

Every block is in transistors and meets its rows at every corner on the schematic; the sense array, mirror and
comparator are drawn, pass DRC and LVS, and the whole core is judged with their extracted netlists. Not built
yet: the Verilog-A model, the logic's bench, reset test and flow, and the datasheet (signoff/pending).

```
 IBIAS ->[bias]-- ib_cmp -->[comparator]-- flag --+-->[search.sv, d_cosim]-- code[4:0] -->[lshift x5]
            |                  ^A    ^B           |     ^CLK RST_N HOLD TMODE TCODE[4:0]      | VNEG..VDD
            |            +-----+-----+----+       +-> TFLAG (= flag in tester mode)            v
            |            | [mirror 2:1, cascoded] |      VREFN -0.62 V ->[dac: 31 R + NMOS tree]
            |            |  A |           | B     |                              | vdac
            |        [sense_array, nfet_01v8_lvt, |                              v
            |         DNW p-well = PW]            |      ib_buf ------------->[buffer: Miller, VDD..VNEG]
            +-- ib_buf -------------------------------------------------------^    | PW (200 pF)
   [vneg_ok: rail detector, PW clamps; OK cuts ib_buf and forces code 0; BAD holds the buffer off] [tswitch]-> ATEST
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

2026-12-22. Two columns: the schematic (every block from ip/*.sp) and the extracted core (sense array, mirror and
comparator from their drawn cells, capacitance extracted, the other blocks from ip/*.sp). Runs:
- "sch-trip" `signoff sim signoff/cuewell.toml trip --corner tt --schematic --samples 0 --at itest=...`
  (15:25 for itest 0 to 1 nA, 16:16 for 0.6, 0.3, 0.14 nA);
- "sch-loop" `signoff sim signoff/cuewell.toml inrange --schematic --at temp=25,125 --at level=1,2,3` at tt and
  ff_hot (16:10 to 17:00), at ss_cold 25 C (16:09 to 16:32);
- "sch-tester" `signoff sim signoff/cuewell.toml tester --schematic` at every corner (15:33) and at 25 C (15:35);
- "hb" the buffer designer's runs, `signoff sim signoff/cuewell.toml BENCH --corner C` (15:20 to 16:43), on the
  core with the drawn cells of 15:24 (extracted) unless marked sch; "x-power" `signoff sim ... power --corner
  tt` at 16:49 on the final drawn cells;
- "first cut" the schematic runs of the first cut (11:35 to 11:54, same benches, the comparator without auto-zero);
- "hc", "he" the layout designers' `signoff run signoff/CELL.toml` (15:23, 16:47) and their trip runs on the
  extracted core (`--at itest=6e-10,3e-10,1.4e-10`, 16:42); "hd" the crossings (doc/crossings.md);
- "x-tester", "x-loop", "x-ls" `signoff sim signoff/cuewell.toml tester --corner tt`, `inrange --corner tt
  --at temp=25 --at level=2` and `leak_search --corner ss_cold --at temp=25` at 17:31 on the final cells, with
  the auto-zero in use; "x-noeq", "x-noeq-inr" the same benches as delivered, the auto-zero held off
  (`leak_search --corner ss_cold,tt --at temp=25`, `inrange --corner tt,ss_cold --at temp=25 --at
  level=1,2,3`, 18:05 to 18:23; ss_cold and tt at balance 26 had not finished); "fin" as delivered, 18:25
  to 18:34: power at tt 94.45 uW; leak_search at ff_hot and tt, 125 C: 0 % excess, ratio to zero bias 0.242
  and 0.208; sequence at tt: 0.214 V, 2.8 uV, 0.31 uA, OK returns; `signoff run signoff/sense_array.toml`:
  SIGNOFF PASS;
- "ci" `.ci/run` on a clean clone of commit f1ca975 (the design before the bridges' 1 us edges), started at
  17:00 with an empty HOME; the figures are read from its run folders as they finished (its last rows, the
  in-range loops and the cells' configurations, had not finished when this table was written; the landing's
  own CI judges every row again).

| row (limit) | schematic | run | extracted core | run |
|---|---|---|---|---|
| leak_at_settled (<= 15 %) | 0 % at every corner, 25 and 125 C (settled at 31, the minimum) | first cut | 0 % at tt and ss_cold, 25 C, as delivered (x-noeq); 0 % at tt, ff_hot (25, 125 C) and ss_cold 125 C with the auto-zero in use (ci); with the auto-zero in use ss_cold 25 C wandered over 26..29 (x-ls, doc/failures.md 41) | x-noeq, ci |
| whole_circuit_tt (<= 15 %) | 0 % | first cut | 0 % (code 31; ratio to zero bias 0.105), as delivered | x-noeq |
| leak_halved_125 (stretch, <= 0.5) | 0.242 (ff_hot), 0.208 (tt), 0.202 (ss_cold) | first cut | 0.242 (ff_hot), 0.208 (tt), 0.201 (ss_cold) | ci |
| trip_vs_balance (<= 1 code, 30 samples) | 32 = 32, 0 codes (nominal) | sch-trip | 0 codes in 30 of 30 samples, trip 32 = balance 32: holds only by the code-32 convention | ci |
| buffer_settling (<= 20 us, ss_cold) | 9.89 us | hb | 9.92 us | ci |
| buffer_phase_margin (>= 55 deg, 50 to 500 pF) | 63.5 deg at a crossing (ff, 1.62 V, 125 C, 500 pF; doc/crossings.md) | hd | 64.7 deg (ff_hot, 500 pF); 68.5 (ss_cold, 50 pF); 75.6 (tt, 500 pF) | ci |
| pwell_error (<= 15 mV, 30 samples at each corner) | 1.53 mV at a crossing, nominal (doc/crossings.md) | hd | 6.35 mV (tt), 6.46 mV (ss_cold), 6.35 mV (ff_hot), all 90 samples; medians 2.8 to 2.9 mV | ci |
| atest_error (<= 10 mV) | 0.176 mV (ff_hot) | sch-tester | 0.144 mV (tt) | x-tester |
| tflag_mismatch (0) | 0 codes at every corner, CLK running and held low | sch-tester | 0 codes (tt) | x-tester |
| quiescent_power (<= 160 uW, tt) | 94.4 uW | hb (sch) | 94.45 uW, as delivered | fin |
| sequence_pw (<= 0.3 V, every corner) | 0.285 V at a crossing (ff, 1.62 V, 125 C; weak-rail droop) | hd | 0.213 (tt), 0.245 (ss_cold), 0.261 V (ff_hot) | hb |
| sequence_vneg (<= 0.05 V) | | | 2.8e-6 (tt), 2.1e-6 (ss_cold), 2.5e-4 V (ff_hot) | hb |
| model_trip_agreement and the logic's rows | not built (signoff/pending) | | | |
| trip_in_range (<= 1 code, 30 samples, 0.3 nA) | 0 codes nominal (trip 14 = balance 14) | sch-trip | 0 codes nominal (14 = 14); the 30 samples run in CI | he |
| trip_in_range_thirds, trip_balance_in_range (0.6, 0.14 nA) | 0 codes; balances 5 and 26 | sch-trip | 0 codes; balances 5 and 26 | he |
| loop_in_range (<= 1 code; balance at 5, 15, 26; every corner, 25 and 125 C) | with the auto-zero: met at tt and ff_hot (12 of 12 points) and at ss_cold 25 C, balance 5; missed at ss_cold 25 C, balances 15 and 26 (2 codes) | sch-loop | as delivered (auto-zero held off), 25 C: tt balance 5 met; tt 15 and ss_cold 5 and 15 missed (open, signoff/pending); with the auto-zero: tt 15 one code low | x-noeq-inr, x-loop |
| loop_in_range_settled (1) | settled but at ss_cold 25 C, balance 15 | sch-loop | as delivered: not settled at tt 15 and ss_cold 5, 15 (25 C) | x-noeq-inr |
| tflag_levels (1..31 codes, tt and ff_hot) | 17 (tt), 13 (ff_hot); 0 at ss_cold (pending) | sch-tester | 13 (tt) | x-tester |
| settle_pw_peak (<= 0.3 V, 200 and 500 pF) | | | 0.189 V (ss_cold, 500 pF), 0.167 (tt), 0.144 (ff_hot) | hb |
| sequence_vneg_current (<= 1 uA), sequence_ok_returns (1) | | | 0.40 uA (ff_hot), 0.31 (tt), 0.20 (ss_cold); OK returns at every corner | hb |
| mirror: DRC, LVS, ratio error (nominal <= 1 %, sigma <= 3 %) | | | DRC 0, LVS match; 0.0002 % nominal; sigma 2.79 % at 10 pA, 1.64 % at 100 nA (30 samples, tt); area 2332 um2 | hc, he |
| comparator: DRC, LVS, offset (<= 5 mV), hysteresis (1 to 10 mV) | | | DRC 0, LVS match; offset 2.02 mV (ss_cold); hysteresis 2.95 to 7.00 mV; area 1538 um2 | he |
| sense_array: DRC, LVS, I(A)/I(B) against its units (<= 2 %) | | | DRC 0, LVS match; 0.023 % (tt); area 2700 um2 | hc |
| planted faults | | | a mirror unit lost (netlist and drawing): caught by trip_balance_in_range (balance 32 at 0.14 nA); a via left out of the mirror: caught by LVS | he |

**On these cards no corner balances inside 0..31.** Total leakage falls with reverse bias at every corner, so
the minimum over the 32 codes is code 31 and, without help, the loop rails there: leak_at_settled,
whole_circuit_tt and leak_halved_125 hold with the loop railed, and trip_vs_balance holds only by the
convention "no trip (no balance) in 0..31 = code 32". The rows below the locked ones show the monitor
deciding: a bench-only test current from SNSB puts the balance in the lower, middle and upper third of the
range (doc/design.md, "The monitor where it decides").

Simulation speed: the closed loop of leak_search runs about 6 ms of circuit time per CPU-minute at 25 C
(first cut). .ci/run prints its own time on its closing lines.

## Use, on a fresh machine

    make run     # the closed loop at typical: the settled code and the 32-code leakage sweep
    make layout  # the drawn cells: build/layout/{mirror,comparator,sense_array}.gds
    make test    # what .ci/run calls: the drawn cells, python3 -m pytest -q tests, then signoff run on
                 # signoff/cuewell.toml, signoff/mirror.toml, signoff/comparator.toml, signoff/sense_array.toml

`make` alone builds the search's Verilator model for ngspice's d_cosim into build/.

Tools it needs: ngspice 45 with XSPICE d_cosim and its vlnggen script, Verilator, Magic with the kit's sky130A
tech files, netgen and KLayout (for the sign-off's DRC, LVS and extraction), Yosys, GNU make, g++, Python 3
with numpy, scipy and pytest, the SKY130 kit under $PDK_ROOT, and `signoff`, the sign-off command of this
machine.
Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means every miss is listed in
signoff/pending with its reason.

## Files

- ip/: one leaf block a file (sense_array, mirror, comparator, lshift, dac, buffer, bias, tswitch, vneg_ok); the
  tops ip/cuewell_core.sp (analog) and ip/cuewell.sp (with the search through d_cosim).
- rtl/search.sv, rtl/search_cosim.sv: the tracking search and its one-vector wrapper for vlnggen.
- layout/: one Magic Tcl script a drawn cell (mirror, comparator, sense_array) and their shared helpers.
- benches/: one deck a row (trip, settle, pm, dacbuf, tester, power, sequence, composition, and the drawn
  cells' mirror_ratio, comparator_trip, sense_ratio), the command benches leak_search.py and inrange.py with
  their shared monitor.py, and the leakage-minimum finder leakmin.py.
- signoff/: cuewell.toml (the IP, with the locked table cuewell.limits.toml), one configuration a drawn cell,
  and pending (what is not met or not built yet).
- tests/: the finder's and the search's tests; tests/cases/ (decks the project wrote); tests/faults/ (planted
  faults).
- doc/: design.md (the design), design_review.rst (the review table), composition.md (the leakage composition
  and the choice of rho and k), crossings.md (the blocks at crossings of process, supply, temperature and
  passives), failures.md (design failures), attempts/ (attempts at rows that stay missed), img/ (the drawn cells).
