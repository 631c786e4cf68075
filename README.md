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

Schematic, 2026-12-22. Runs: "full" is `signoff run signoff/cuewell.toml -j 8` at 11:35 on the work tree (its
25 C leak_search runs and tt 125 C stopped with "timestep too small" where the probes switched in; that was
mended in benches/leak_search.py), "ls25" is `signoff sim signoff/cuewell.toml leak_search --corner
tt,ss_cold,ff_hot --at temp=25` at 11:41 after the first mend; "ls-final" is the same bench at all three corners, 25 and
125 C, at 11:54 with the probes on XSPICE aswitches (docs/failures.md, entry 17); "comp" is the composition bench (docs/composition.md).
The CI run of the landing judges all of them again; its table is build/signoff/cuewell/spec/table.md.

| row (limit) | worst figure | where | run |
|---|---|---|---|
| whole_circuit_tt: excess over the minimum (<= 15 %) | 0 % (settled at code 31, the minimum) | tt 25 C | ls-final |
| leak_at_settled (<= 15 %) | 0 % at tt, ss_cold and ff_hot, 25 and 125 C | every corner | ls-final |
| leak_halved_125 (stretch, <= 0.5) | 0.242 (ff_hot), 0.208 (tt), 0.202 (ss_cold), at 125 C | 125 C | ls-final |
| trip_vs_balance (<= 1 code) | 0 codes in 30 of 30 samples; trip 32 and balance 32: it holds only by the convention "no trip in 0..31 = code 32" | tt | full |
| buffer_settling (<= 20 us) | 10.2 us | ss_cold | full (core without the sense array) |
| buffer_phase_margin (>= 55 deg) | 66.2 deg (500 pF) | ff_hot | full |
| pwell_error (<= 15 mV) | 1.45 mV | ff_hot | full (core without the sense array) |
| atest_error (<= 10 mV) | 0.176 mV | | full |
| tflag_mismatch (0) | 0 codes, CLK running and held low | every corner | full |
| quiescent_power (<= 160 uW) | 94.5 uW | tt | full |
| sequence_pw: max V(PW) (<= 0.3 V) | 0.214 V | tt | full (core without the sense array) |
| sequence_vneg: max V(VNEG) (<= 0.05 V) | 1.5 uV | tt | full |
| model_trip_agreement | not built (third issue) | | |

Closed loop at tt, 25 C (`make run`, bench leak_search, run ls25): from reset the code walks up to 31 and stays
there; the singles' leakage falls monotonically from 7.98 nA at code 0 to 0.838 nA at code 31 (ratio to zero
bias 0.105). On these cards total leakage falls with code at every corner, so the minimum is code 31 and the
loop, which cannot balance inside 0..31, rails there.

Simulation speed (DR5): the closed loop of leak_search runs 6.0 to 6.2 ms of circuit time per CPU-minute
(19.6 ms in about 3.2 CPU-minutes; runs full and ls25). The whole signoff run took 383 s on 8 cores (run full);
.ci/run prints its own time on its closing lines.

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
