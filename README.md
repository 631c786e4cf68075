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
- "ci" `.ci/run` on a clean clone of this commit's parent, 17:00 to {CI_END} ({CI_SECONDS} s), whose signoff run
  left build/signoff/cuewell/spec/table.md.

| row (limit) | schematic | run | extracted core | run |
|---|---|---|---|---|
{ROWS}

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
