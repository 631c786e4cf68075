# cue-well: datasheet

- Description: leakage-ratio monitor with adaptive reverse body bias for the NMOS p-well of an always-on domain
- Kit: SKY130 (sky130A), 1.8 V devices with g5v0d10v5 devices on the -1.0 V rail
- Views: hand-written SPICE (ip/), the search in SystemVerilog (rtl/), the drawn sense array, mirror,
  comparator, DAC and buffer (layout/, Magic Tcl; GDS by `make layout`), a Verilog-A model of the monitor, DAC
  and buffer (model/cuewell.va)
- Design: doc/design.md. Sign-off: `signoff run signoff/cuewell.toml`; open items: signoff/pending.

Laid out in the manner of the kit's analog IP datasheets: the sky130_ef_ip__rdac3v_8bit datasheet (its sections
"Pins" and "Default Conditions"), the sky130_ef_ip__template datasheet (the same sections), and the "CACE
Summary" of sky130_ef_ip__rdac3v_8bit (a table of min, typ and max against limits, each marked with its netlist
source, then the plots). Where the summary there names one netlist source for the whole table, each row here
names its own: **schematic** (ip/*.sp), **extracted** (the sense array, mirror and comparator from their drawn
cells, capacitance extracted, the rest from ip/*.sp; from runs ci9 and ci10 on, the DAC and the buffer too) or **model**
(model/cuewell.va).

## Runs named in this datasheet

Every figure names the run that made it.

| run | what | when (UTC) |
|---|---|---|
| ci2 | the whole sign-off, `.ci/run` on a clean clone of commit 7718d78 every row, extracted core | 2026-12-22 23:06, 3513 s |
| ci3 | the same on a clean clone of commit 6bfd382, with the model, logic, reset and flow benches | 2026-12-23 03:28, 2927 s |
| ci4 | the same on a clean clone of commit 8b8f837, with B's charge compensation (ip/bcomp.sp), on a faster machine | 2026-12-23 11:45, 881 s, 5,905 CPU s |
| ds | this datasheet's runs: doc/plots.py (`make plots`), each bench through `signoff sim signoff/cuewell.toml BENCH ... --out build/plots/NAME`, one thread a run, at most two runs at once on the machine's share; the drawn cells as `make layout` writes them at commit 8322a4b (the cells are unchanged since); listed with their commands, wall and CPU seconds at the end. The plots come from the whole `make plots` of 02:54 to 03:15; the same benches run one by one from 02:11 gave the same figures to the printed digit | 2026-12-23 02:11 to 03:15 |
| rec | this datasheet's records with the model (doc/records.py, `make records`; doc/records/) | 2026-12-23, see each record |
| ci8 | the whole sign-off on a clean clone of commit 284b843: the DAC and buffer from their schematics, vneg_ok with its rail, bias and VDD gates and its release delay | 2026-12-23 22:15, 1,646 s, 10,555 CPU s |
| ci5 | the same on a clean clone of commit ce5d7ea (B's charge compensation and vneg_ok's first rail detector) | 2026-12-23 12:42, 936 s, 6,394 CPU s |
| ci6 | the same on a clean clone of commit f1f5e4c (vneg_ok's bias and VDD gates): red, three in-range items not yet listed | 2026-12-23 15:44, 2,051 s, 13,830 CPU s |
| ci7 | the same on a clean clone of commit c39fc94 | 2026-12-23 16:30, 1,766 s, 11,783 CPU s |
| ci9 | the same on a clean clone of commit 4470a0f: the DAC and buffer drawn and extracted, trtol 50 | 2026-12-23 23:39, 1,755 s, 10,316 CPU s |
| ci10 | the same on a clean clone of commit 8a65adf: all five drawn cells extracted, trtol 50; ci9 gave the same 294 values within one part in 10^4. SIGNOFF OPEN for the IP, 36 of 38 items met (the two VDD-ripple items pending), 3 of 3 planted faults caught; SIGNOFF PASS for the five cells | 2026-12-24 00:18, 1,245 s, 7,590 CPU s |
| ci11 | the same on a clean clone of commit 1bd3cb0 (trip and tester give a failed operating point's transient fallback 1 s): the same verdicts as ci10, each of its 294 values within one part in 10^4 of ci10's; trip 1,882 s, inrange 1,540, dacbuf 1,402, sequence 682, leak_search 684, follow 398, model 304, settle 214, tester 167, power 64 CPU s (ci10's run folders) | 2026-12-24 00:51, 1,243 s, 7,791 CPU s |
| x7, x50 | `signoff sim` of single benches on the design of ci9 at trtol 7 and 50 (doc/attempts/ci_time.md, attempt 4) | 2026-12-23 23:01 to 23:38 |
| first cut, hb, sch-trip, sch-tester, hd | schematic runs of the first cut (doc/crossings.md) | 2026-12-22 |
| pw2 | bench power, `signoff sim signoff/cuewell.toml power --corner tt,ss_cold,ff_hot` on commit a78f44d's tree (the sense array, mirror, comparator, DAC and buffer extracted), one thread | 2026-12-24 05:15 to 05:22 |
| ir2, ir_ss | bench inrange at level 2, 25 C, `signoff sim signoff/cuewell.toml inrange --corner tt` (ir2) and `--corner ss_cold` (ir_ss) `--at temp=25 --at level=2`, the same tree | 2026-12-24 05:15 and 05:37 |
| sq2 | bench sequence, `signoff sim signoff/cuewell.toml sequence --corner tt,ss_cold,ff_hot`, 50, 200 and 500 pF, the same design (commit 1a40cfb's circuits) | 2026-12-24 05:09 to 05:16 |
| ci12 | `.ci/run` on a clean clone of commit cfb7af9: the low-power buffer (keep and boost, IBR, XDDB), the cut comparator and bias copies, vneg_ok's VDD-cycle reset; SIGNOFF OPEN for the IP's rows (44 of 46, the two VDD-ripple rows pending), the planted wrong-sign step not applied (its patch mended in the next commit), SIGNOFF PASS for the five cells | 2026-12-24 08:20, 2,044 s, 12,609 CPU s |
| ci13 | the same on a clean clone of commit 0066130 (the planted fault's patch mended): green; SIGNOFF OPEN for the IP (44 of 46 rows, the two VDD-ripple rows pending), 3 of 3 planted faults caught; SIGNOFF PASS for the five cells | 2026-12-24 09:57, 2,297 s, 14,482 CPU s |
| ci14 | the same on a clean clone of commit fc50678 (the late boost's tap at rl3, settle's second case with BOOST held high): green; SIGNOFF OPEN for the IP (44 of 46 rows, the two VDD-ripple rows pending), 3 of 3 planted faults caught; SIGNOFF PASS for the five cells; settle's figures as run st2's to the printed digit; on a slower machine than ci13's (the unchanged benches 2.2 to 4.5 times ci12's run-folder times) | 2026-12-24 22:45, 7,323 s, 47,430 CPU s |
| pw4, pwb4, ir4, ir4c, sq4, sset4, dleak4 | power, power by block (ammeters in scratch copies), inrange at level 2, sequence, sense_settle and domain_leak through `signoff sim`, on commit 90182b8 (before IBR and XDDB) | 2026-12-24 06:06 to 06:38 |
| pw5, ir5 | power at ss_cold and ff_hot, and inrange at level 2, 25 C, at ss_cold and ff_hot, `signoff sim` on commit cfb7af9 | 2026-12-24 08:20 to 08:48 |
| st2, pm1, sq1, bt1, md1, lg1 | on commit 800a395's circuit (the late boost's tap at rl3): settle at every corner, 200 and 500 pF, both cases; pm at every corner, 50 to 500 pF; sequence at every corner, 50, 200 and 500 pF; the buffer alone (`signoff run signoff/buffer.toml`, SIGNOFF PASS); model at tt (its fit written as cuewell.va's defaults); logic with those defaults | 2026-12-24 22:05 to 22:40 |
| pwb5, ln_ss5, ln_tt5, eq5n_6fe, rip_old, comp5 | on 6fe7f35's circuit (comp5 on cff5e32's, the same): power at every corner with an ammeter on the buffer's VNEG (copies of bench power's decks); bench lean at ss_cold and tt, 25 C; inrange at ss_cold, 25 C, level 3 with EQ's bridge alone at 5 ns (a copy); and inrange at tt, 25 C, level 2 with ripple on a worktree of 637279b; composition at tt and ss_cold, 25 and 125 C | 2026-12-25 00:59 to 01:33 |
| ds2 | the settle and pm plots of this datasheet (doc/plots.py), the same circuit; listed at the end | 2026-12-24 22:34 to 22:45 |

Every ci run is `.ci/run` on a clean clone with an empty HOME on this machine (8 cores); its time is the wall
time of the whole run and its CPU seconds `time`'s user figure.

## On these cards the monitor does not decide by itself

On the kit's cards **no corner balances inside 0..31**. nfet_01v8_lvt has no GIDL and no band-to-band term,
and its junction current saturates in reverse bias, so the total leakage falls with reverse bias at every
corner and temperature, and the singles' current stays above the mirrored stacks' current at every code (plot
"Leakage against code" below). The loop therefore **rails at code 31** (PW = -0.62 V), which is also the least
leakage of the 32 codes: the leakage rows hold with the loop railed, not because the monitor found a balance.
Where no trip and no balance fall inside 0..31, every bench writes **code 32**; a row that compares trip with
balance then holds **only by that convention** (trip 32 against balance 32). Such rows are marked
"convention" below.

The monitor's decisions are shown with a **bench-only test current** sunk from SNSB (0.14 to 0.6 nA at tt,
25 C), which adds to the stacks' side and moves the balance into the range. It is never part of the IP.

## Pins

The ports of ip/cuewell.sp, in order (`.subckt cuewell`).

| pin | type | direction | domain | min | max | description |
|---|---|---|---|---|---|---|
| VDD | power | inout | | 1.62 V | 1.98 V | 1.8 V supply |
| VSS | ground | inout | | | | ground |
| VNEG | power | inout | | -1.05 V | -0.95 V | the negative rail, from outside the IP; the buffer's and the tree's low rail |
| VREFN | signal | input | analog | | | -0.62 V reference, top of the DAC's string (1.2 uA); never before VNEG, never below it |
| IBIAS | signal | input | analog | | | 1 uA sourced into the pin (from VDD); the bias block's diode |
| CLK | digital | input | VDD | | | 32.768 kHz clock of the search |
| RST_N | digital | input | VDD | | | low: code 0 at once, no clock needed |
| HOLD | digital | input | VDD | | | high: the code is frozen; assert below 25 C |
| TMODE | digital | input | VDD | | | high: tester mode (code = TCODE, TFLAG = flag, ATEST = PW), combinational |
| TCODE0..TCODE4 | digital | input | VDD | | | the code in tester mode, TCODE0 the LSB |
| PW | signal | output | analog | -0.62 V | 0 V | the p-well bias; 50 to 500 pF load, 200 pF nominal |
| ATEST | signal | output | analog | -0.62 V | 0 V | PW in tester mode, open otherwise; 1 Mohm load on the tester |
| TFLAG | digital | output | VDD | | | the comparator's flag in tester mode, 0 otherwise |
| CODE0..CODE4 | digital | output | VDD | | | the code in use, CODE0 the LSB; PW = -20 mV x code |
| SNSA | signal | inout | analog | | | probe port: the sense node A (the singles' drains) |
| SNSB | signal | inout | analog | | | probe port: the sense node B (the stacks' drain, the mirror's diode) |

## Operating conditions

| parameter | min | typ | max | unit | note |
|---|---|---|---|---|---|
| VDD | 1.62 | 1.8 | 1.98 | V | corners ss_cold, tt, ff_hot |
| VNEG | -1.05 | -1.0 | -0.95 | V | through 100 ohm in every bench; ff_hot -1.05, ss_cold -0.95 |
| VREFN | | -0.62 | | V | through 1 kohm in every bench |
| IBIAS | | 1 | | uA | 10 Mohm across; no current at all until the 1 uA comes |
| CLK | | 32.768 | | kHz | |
| die temperature, operating | -40 | | 125 | C | the code held (HOLD) below 25 C |
| die temperature, leakage held | 25 | | 125 | C | the specification's range |
| PW load | 50 | 200 | 500 | pF | |
| ATEST load | | 1 | | Mohm | tester mode |
| process corners | ss | tt | ff | | with res and cap high at ss_cold, low at ff_hot |

Corners of the sign-off (signoff/cuewell.toml): tt (1.8 V, 25 C, VNEG -1.0 V), ss_cold (ss, 1.62 V, -40 C,
VNEG -0.95 V, res and cap high), ff_hot (ff, 1.98 V, 125 C, VNEG -1.05 V, res and cap low); the leakage rows
run each corner at 25 and 125 C.

## Function

Every 16 clocks (488 us) the search reads the comparator's flag through a two-flop synchroniser and moves the
code one step: flag high (the singles' current below the mirrored stacks', A above B) steps down, flag low steps
up; 0 and 31 are the ends. From reset the loop walks to code 31 in 31 waits (15.1 ms at 32.768 kHz) on these
cards. A bad rail, a missing IBIAS or a low VDD puts code 0 at once, cuts the buffer's current and clamps PW
to VSS: the rail detector
releases once VNEG is below about -0.72 V and drops OK when it comes back above about -0.56 V (tt; doc/design.md,
"vneg_ok").
HOLD freezes the code; after HOLD falls a full wait passes before the next step. In tester mode the code is
TCODE, TFLAG is the flag and ATEST carries PW, all without the clock. After each change of TCODE the tester waits
before it reads: PW settles within the buffer_settling time, and A answers on the sense currents, whose time
constant at ss, 25 C is longer than a wait (488 us). The tester bench steps one code every 50 us in ascending
order, so that A integrates over the sweep; at ss_cold, -40 C no code shows TFLAG high (signoff/pending,
tflag-levels-ss).

## Integration rules

1. **Rail order: VREFN never before VNEG, and never below it.** VREFN feeds the string whose tree sits in a
   VNEG p-well; VREFN below VNEG forward-biases that well. The sequence bench brings VREFN up and down with the
   rail's drive. VNEG itself may be late, missing or collapse: the rail detector holds PW at VSS and cuts the
   buffer meanwhile (rows sequence_pw, sequence_vneg, sequence_vneg_current, below).
2. **ATEST's pad has its ESD diodes to VNEG and VDD, never to VSS.** In tester mode ATEST goes down to
   -0.62 V; a diode to VSS would forward-bias there (design review, DR7). The tester bench carries the pad's
   diodes to VNEG and VDD.
3. **HOLD asserted below 25 C.** The microcontroller asserts HOLD while the die is below 25 C, where leakage no
   longer matters; the code is then frozen where it was.
4. **PW and its deep n-well.** The IP's p-well is a deep-n-well p-well whose n-well is tied to VDD; about half
   the p-well's capacitance couples to VDD (the sequence bench models 100 of the 200 pF so). Keep the domain's
   p-well load within 50 to 500 pF.
5. **SNSA and SNSB are probe ports only.** Any load there adds to the sense currents, which are small at 25 C
   (the stacks' side at code 31 carries about 12 pA at tt and 2 pA at ss; doc/design.md, "sense_array"). Leave
   them unconnected in the product; the benches' test current is sunk there.
6. **Leaving tester mode, reset and a rail fault step PW by up to 0.62 V at once** (code 31 to 0), with the buffer
   in boost, and in tester mode the tester's own steps of TCODE do too: PW rises above 0 V by at most 0.044 V
   (500 pF) before it settles, with BOOST rising at the step or held high (settle_pw_peak, below).
7. **TMODE, HOLD and RST_N come from the VDD domain**, static during use. HOLD and TMODE reach the loop's
   register through two-flop synchronisers (rtl/search.sv), so they may change at any time; the tester's paths
   (CODE = TCODE, TFLAG) take TMODE as it stands.
8. **IBIAS with the rails.** OK means the rail, the bias and VDD are present: while IBIAS is missing or late, or
   VDD is below about 1.45 V (ss, -40 C; 1.35 V tt, 1.2 V ff, 125 C), OK stays low, PW is clamped to VSS and
   CODE reads 0. This holds for an IBIAS pin that carries no current until its full 1 uA comes. A source that
   passes part of its current early (a path of 10 Mohm to VDD, for one) releases OK, and the bias's later step
   then lifts PW above the 0.3 V of sequence_pw, a failing case. OK rises 14 to 50 us after all three are present (bench release) (sequence cases 8 and 9, rows
   sequence_bias_missing_ok, sequence_bias_missing_code and sequence_bias_late_returns). Bring IBIAS up with
   VDD; a domain that needs its bias at once must not wait on a late IBIAS.
9. **VDD still within a wait.** The auto-zero at the start of each wait (16 clocks, 488 us) cancels where VDD
   stood, not how it moves during the wait: B follows a VDD step by about three quarters and A by about a fifth,
   so a 10 mV step within a wait moves the decision by about 4 mV of A - B, 1.6 codes at ss, 25 C with the
   balance at 15 (doc/crossings.md, "Supply movement within a wait"). With +-10 mV of 1.1 kHz ripple the loop
   stays within 1 code of the balance at tt (though not settled in ci14: 14..16 in its last decisions) but wanders
   over 13..15 at ss_cold, 25 C (rows loop_vdd_ripple and loop_vdd_ripple_settled, signoff/pending).
   Keep the always-on VDD's ripple and steps well under 10 mV at the IP, or hold the loop (HOLD) while the
   supply moves.

## Electrical characteristics

Min, typ and max over the three corners (typ = tt), unless the conditions say otherwise. "Source" is the
netlist simulated; "run" names the run (above). Rows of the locked specification give its limit.

| parameter | conditions | min | typ | max | unit | limit | source | run |
|---|---|---|---|---|---|---|---|---|
| settled code, no test current | loop from reset, every corner, 25 and 125 C | 31 | 31 | 31 | code | | extracted | ci2 |
| leakage at the settled code above its 32-code minimum (leak_at_settled) | every corner, 25 and 125 C | 0 | 0 | 0 | % | <= 15 | extracted | ci2; holds with the loop railed at 31, the minimum |
| the same at tt alone (whole_circuit_tt) | tt, 25 C | | 0 | | % | <= 15 | extracted | ci2; code 31 |
| leakage at the settled code over that at zero bias (leak_halved_125, stretch) | 125 C | 0.201 (ss_cold) | 0.208 | 0.242 (ff_hot) | | <= 0.5 | extracted | ci2 |
| trip code minus balance code, untrimmed (trip_vs_balance) | tt, 25 C, nominal and 30 mismatch samples | 0 | 0 | 0 | codes | <= 1 | extracted | ci2; **convention**: trip 32 = balance 32 in every run |
| trip minus balance with 0.3 nA from SNSB (trip_in_range) | tt, 25 C, nominal and 30 samples | 0 | 0 | 0 | codes | <= 1 | extracted (DAC and buffer too) | ci10: 0 codes in every run (ci8, the DAC and buffer from their schematics: 1 code in 2 of 30 samples) |
| the same with 0.6 and 0.14 nA (trip_in_range_thirds) | tt, 25 C, nominal | 0 | 0 | 0 | codes | <= 1 | extracted | ci2; balances 5 and 26 |
| loop's settled codes minus the balance, test current (loop_in_range) | balance at 5, 15, 26; every corner, 25 and 125 C | 1 | 1 | 1 | codes | <= 1 | extracted (DAC and buffer too) | ci10: a one-code toggle at the balance (4/5, 14/15, 25/26) at all 18 points, all settled (ci4 and ci8 the same; ci2 and ci3, before the caps of ip/bcomp.sp: 2 codes at ss_cold, 25 C) |
| the same at tt, 25 C | balance at 5, 15, 26 (test current 0.596, 0.271, 0.138 nA) | 1 | 1 | 1 | codes | <= 1 | extracted | ds: toggles 4/5, 14/15 and 25/26, settled |
| PW against code, ideal | code 0..31 | -0.62 (code 31) | -0.02 x code | 0 (code 0) | V | | design (ip/dac.sp) | no run: the measured errors follow |
| PW error, untrimmed, worst of 32 codes (pwell_error) | every corner, 30 samples each, keep | | | 9.61 (ff_hot, sample 17) | mV | <= 15 | extracted (DAC and buffer too) | ci12 |
| PW error, worst of 32 codes, nominal and 30 samples | tt, 25 C | 0.66 (best sample) | 1.25 (nominal); median of the samples 2.44 | 6.52 (worst sample) | mV | <= 15 | extracted | ds (the same seeds as ci2: the same 6.52) |
| settling to 5 mV after a 0.62 V step, 200 pF, worse direction (buffer_settling) | ss_cold; the worse of the step in the boost clock (judged 168 us into keep) and the step with BOOST held high (tester mode) | | | 15.67 | us | <= 20 | extracted (DAC and buffer too) | st2: 15.67 in the boost clock, 9.95 with BOOST held |
| the same at every corner, the worse case | 200 pF; 500 pF | 15.7 (ss_cold); 25.6 (ss_cold) | 17.0; 26.2 | 22.1 (ff_hot); 38.5 (ff_hot) | us | | extracted | st2 |
| PW's peak after a full step up, code 31 to 0 (settle_pw_peak) | 200 and 500 pF, both cases, the worst | 0.023 (ss_cold, 500 pF) | 0.034 (500 pF) | 0.044 (ff_hot, 500 pF, BOOST held) | V | <= 0.3 | extracted (DAC and buffer too) | st2; 0.193 V (ss_cold, 500 pF) in ci10 with the class-A buffer |
| the same at 200 pF | | 0.008 (ss_cold) | 0.011 | 0.018 (ff_hot) | V | | extracted | st2 |
| buffer phase margin (buffer_phase_margin; buffer_pm_keep, buffer_pm_boost, buffer_pm_boost_early) | 50 to 500 pF, code 0 and 31, keep, boost and boost's early part, the least | 62.0 (ss_cold, 50 pF, early boost) | | | deg | >= 55 | extracted (DAC and buffer too) | pm1; keep 65.8 at worst (ff_hot, 500 pF), late boost 65.4 (ss_cold, 50 pF) |
| buffer loop's crossing | 50 to 500 pF | 1.35 (keep) | | 1,054 (boost, early, ss_cold, 50 pF) | kHz | | extracted buffer, schematic bias | pm1 (doc/design.md, buffer) |
| ATEST minus PW, 1 Mohm (atest_error) | tester mode, 64 codes | 0.130 (ss_cold) | 0.144 | 0.176 (ff_hot) | mV | <= 10 | extracted | ci2 |
| TFLAG against the flag (tflag_mismatch) | tester mode, CLK running and held low | 0 | 0 | 0 | codes | 0 | extracted | ci2 |
| codes with TFLAG high, test current from SNSB (tflag_levels) | tt, ff_hot | 11 (tt) | 11 | 13 (ff_hot) | codes | 1 to 31 | extracted | ci4 (13 at tt in ci2 and ci3, before the caps); **0 at ss_cold (signoff/pending)** |
| quiescent power, VDD and VNEG (quiescent_power, quiescent_power_low) | loop railed at code 31, four waits | 4.91 (ss_cold) | 5.84 | 8.50 (ff_hot) | uW | <= 160 (tt); <= 10 (tt, the project's row) | extracted | ci12 (tt), pw5 (ss_cold, ff_hot); VREFN's 0.68 to 0.81 uW apart; 95.2 uW at tt in ci10, before the buffer's keep bias |
| the same, loop toggling at the balance (quiescent_power_toggling) | test current, balance at code 15, 25 C, the last four waits | 6.15 (ss_cold) | 7.12 | 8.28 (ff_hot) | uW | <= 10 (tt) | extracted | ci12 (tt), ir5 (ss_cold, ff_hot) |
| PW's highest value over the power-up orders (sequence_pw) | every corner | 0.214 (tt) | 0.214 | 0.261 (ff_hot) | V | <= 0.3 | extracted | ci2 |
| VNEG's highest value while missing or open (sequence_vneg) | every corner | 2.1e-6 (ss_cold) | 2.8e-6 | 2.5e-4 (ff_hot) | V | <= 0.05 | extracted | ci2 |
| current into VNEG while OK is low (sequence_vneg_current) | weak rail's droop at code 31 | 0.20 (ss_cold) | 0.31 | 0.42 (ff_hot) | uA | <= 1 | extracted | ci2 |
| OK's rise after VDD is back above 1.2 V, the rail kept (sequence_ok_early: never within 14 us) | VDD drooped to 1.0 V, and cycled through 210 us at 0 V, from the released state, 200 pF | 15.6 (ff_hot, cycle) | 22.6 (cycle), 25.0 (droop) | 36.8 (ss_cold, droop) | us | OK early: 0 cases | schematic vneg_ok, extracted core | sq2; 0 cases at 50 and 500 pF too |
| PW's highest value over the sequence cases, with the rail, bias and VDD detector (sequence_pw) | 200 pF, every case (IBIAS late and missing, VDD drooped and cycled among them) | | | 0.223 (ss_cold) | V | <= 0.3 | extracted (DAC and buffer too) | ci12 |
| the same at 50 and 500 pF (sequence_pw_loads) | every corner | | | 0.264 (ss_cold, 500 pF) | V | <= 0.3 | extracted (DAC and buffer too) | ci12 |
| PW back within 5 mV after a 100 mV VDD step, 1 us edges (pwell_kick_recovery) | keep, codes 15 and 31, 200 pF split half to VDD | | | 133.0 (ff_hot) | us | <= 200 | extracted (DAC and buffer too) | ci12; the peak is half the step, 50 mV, through the split load |
| VNEG's highest value while missing or open, and the current into VNEG while OK is low | every corner | 7.0 mV; 0.32 uA (ss_cold) | 8.4 mV; 0.57 uA | 9.7 mV; 0.77 uA (ff_hot) | | <= 0.05 V; <= 1 uA | extracted (DAC and buffer too) | ci10 |
| OK while IBIAS is missing; the code then; OK and the code once it comes | sequence cases 8 and 9, every corner and load | | 0; 0; back | | | 0; 0; 1 | extracted (DAC and buffer too) | ci10 |
| loop's settled codes minus the balance, held-out balances (loop_in_range_levels) | balance 10 and 20, tt and ss_cold, 25 C | 1 | 1 | 1 | codes | <= 1 | extracted (DAC and buffer too) | ci10: 9/10 and 19/20, settled, at all four points (ci8: the same) |
| the same with the balance moving down (loop_follows_down) | 26, then 15 in mid-run; every corner, 25 C | 1 | 1 | 1 | codes | <= 1 | extracted (DAC and buffer too) | ci10: 14/15 after the move, settled |
| the same with +-10 mV of VDD ripple, 1.1 kHz (loop_vdd_ripple) | balance 15, tt and ss_cold, 25 C | 1 (tt, not settled) | 1 | **2 (ss_cold, not settled)** | codes | <= 1 | extracted (DAC and buffer too) | ci14 (tt settled in ci13 and in run rip_old on 637279b; signoff/pending; integration rule 9) |
| comparator offset (drawn cell alone, HEN high) | every corner | | | 4.01 (ff_hot) | mV | <= 5 | extracted | ci2 |
| comparator hysteresis (tester mode only) | every corner | 3.26 | | 6.06 | mV | 1 to 10 | extracted | ci2 |
| mirror ratio sigma, 2:1 (drawn cell alone) | tt, 30 samples, 10 pA and 100 nA a unit | 1.64 (100 nA) | | 2.79 (10 pA) | % | <= 3 | extracted | ci2 |
| model's trip code minus the transistors' (model_trip_agreement) | every corner, 25 and 125 C, no test current | 0 | 0 | 0 | codes | <= 1 | model against extracted | ci3; **convention**: model 32 = core 32 at every point |
| the same with the balance in each third (model_in_range) | every corner, 25 and 125 C, a test current sized at the point | 0 | 0 | 0 | codes | <= 1 | model against extracted | ci3; both trip at 5, 15, 26 (tt, ss_cold) and 6, 16, 27 (ff_hot) |
| the model's PW error, worst of 32 codes (model_pw_error) | 125 C, the model fitted at the corner | 1.12 (ss_cold) | 1.19 | 1.33 (ff_hot) | mV | <= 15 | model | ci10 (fitted from the extracted DAC) |
| the search's self-checking bench around the model (logic_bench) | the model's typical fit, balance 14 | | 0 | | failed checks | 0 | model and RTL | ci3; 168 checks |
| output bits X or Z after reset and after vneg_ok falls (logic_reset) | Icarus, three power-up orders | | 0 | | bits | 0 | RTL | ci3; 7014 sampled bits |
| the routed search: violations; worst setup and hold slack (flow_*) | stock OpenROAD flow, sky130hd, slow and fast, 5 % derate | | 0; 897.75; 0.111 | | -; ns; ns | 0; >= 0; >= 0 | routed | ci3 |
| the search's power | routed, 0.1 toggles a clock on the inputs | 0.041 (slow) | 0.054 (tt) | 1.36 (fast, 100 C) | uW | | routed | ci3 |

Every locked row is met in ci12, with the five drawn cells extracted and the low-power buffer; rows of the table
above that still name an earlier run keep that run's figure, from the design before the low-power buffer.
Every locked row is met in ci3 and in ci4, and in ci4 the project's row loop_in_range is met too, at all 18
points. ci4 added B's charge compensation (ip/bcomp.sp) and reran every row. Its figures were read against the
ci2 and ci3 figures of the IP's rows in this table (the drawn cells' own rows were not compared; their cells did
not change): the same to the printed digit, pwell_error's medians too, except loop_in_range, tflag_levels at tt
(above), trip_in_range (1 code in 2 of 30 samples, as in ci3) and VNEG's highest value while missing (3.1e-6 V at
tt, 2.5e-6 at ss_cold). The plots below come from run ds, made before the caps; at tt, 25 C ci4's loops toggle
4/5, 14/15 and 25/26, as in the plot. ci3 reran every row above: where this table names ci2, ci3 gave the same
figure, except the current into VNEG while OK is low (0.19, 0.32 and 0.39 uA in ci3), trip_in_range (1 code in 2 of
30 samples in ci3) and the medians of pwell_error's samples (2.44, 2.45 and 2.49 mV at tt, ss_cold and ff_hot
in ci3; the worst, 6.52, 6.52 and 6.55 mV, are the same).

## Break-even

What the IP saves against what it costs: the width of off NMOS in the domain whose saved leakage power equals
the IP's own power. The section between the markers below is generated.

<!-- breakeven.py: begin -->
Generated by doc/breakeven.py from run dleak4 (signoff sim signoff/cuewell.toml domain_leak --corner
tt,ss_cold,ff_hot --at temp=25,125 -j 1; the bench at commit bca4aba, schematic devices of the kit, 2026-12-24
06:25 UTC) and the power figures named below, by `python3 doc/breakeven.py RUN --run-note NOTE --power
'tt=95.23@run ci10: the power bench at tt, 25 C, DAC and buffer extracted, 2026-12-24 00:18' --power ss_cold=tt
--power 'ff_hot=112.5@run ds: the power bench at ff_hot, 125 C, 2026-12-23 02:30, before the DAC and buffer were
drawn, VREFN's 0.81 uW apart' --power-new 'tt=5.612@run pw4: the power bench at tt, 25 C, the low-power buffer, the
sense array, mirror, comparator, DAC and buffer extracted, 2026-12-24 06:06 to 06:10' --power-new
'ss_cold=4.719@run pw4: the same at ss_cold, -40 C' --power-new 'ff_hot=8.234@run pw4: the same at ff_hot, 125 C'
--write doc/datasheet.md`, RUN being the run's folder and NOTE its words above. Edit the script or its inputs, not
these lines.

**At 5.61 uW (the design as it is) the IP pays for its own power only in a domain with more than 0.172 m of off
standard-Vt NMOS at tt, 125 C (0.0908 m counting VDD's saving alone), about 110 thousand sky130_fd_sc_hd cells at
1.5 um of off NMOS each; at 25 C it would need 18.9 m, about 13 million cells. At 95.2 uW (the design as it was)
the same took 2.92 m at 125 C and 321 m at 25 C.**

W_be is the width of off NMOS whose saved leakage power equals the IP's power P_IP: W_be = P_IP / (VDD x
(I_leak(code 0) - I_leak(code 31))), I_leak per um the whole drain current of one off NMOS (gate and source at VSS,
body at PW, drain at VDD; channel and drain junction), code 31 being where the loop settles on these cards. W_be
net also charges the bias with the current that the device's drain and source junctions then send into PW, which
the p-well's driver carries to VNEG: W_be net = P_IP / (VDD x dI - abs(VNEG) x I_well(code 31)); "none" where that
is not positive (the bias costs more than it saves). With PW at VSS, as without the IP, that current costs nothing.
The domain's own p-well to deep-n-well junction would add to it and is not counted.

Devices (bench domain_leak, doc/composition.md, "The logic's off NMOS"): W = 0.65 um, L = 0.15 um, the NMOS of
sky130_fd_sc_hd's inv_1 and the commonest width in that library, whose cells use nfet_01v8 (standard Vt) only and
no lvt device; junctions 0.29 W and 2 (W + 0.29) (a contacted diffusion, the sense array's rule). nfet_01v8_lvt is
given for domains built of lvt devices. Corners: the process, VDD and VNEG of tt, ss_cold and ff_hot at 25 and 125
C. The count of cells takes 1.5 um of off NMOS a cell, about half a cell's NMOS width in a mix of small gates and
flip-flops (inv_1 0.65 um of NMOS, nand2_1 1.3, a21oi_1 1.95, dfxtp_1 5.48).

P_IP, the power bench's figure, the design as it was: tt: 95.23 uW (run ci10: the power bench at tt, 25 C, DAC and
buffer extracted, 2026-12-24 00:18); ss_cold: 95.23 uW (tt's figure, none at ss_cold); ff_hot: 112.50 uW (run ds:
the power bench at ff_hot, 125 C, 2026-12-23 02:30, before the DAC and buffer were drawn, VREFN's 0.81 uW apart).
Each corner's figure is used at both temperatures. New design: tt: 5.61 uW (run pw4: the power bench at tt, 25 C,
the low-power buffer, the sense array, mirror, comparator, DAC and buffer extracted, 2026-12-24 06:06 to 06:10);
ss_cold: 4.72 uW (run pw4: the same at ss_cold, -40 C); ff_hot: 8.23 uW (run pw4: the same at ff_hot, 125 C).

| NMOS | corner | T (C) | VDD (V) | saved, VDD x dI (pW/um) | to VNEG, abs(VNEG) x I_well (pW/um) | P_IP (uW) | W_be (m) | W_be net (m) | W_be / W_be net, new design (m) |
|---|---|---|---|---|---|---|---|---|---|
| nfet_01v8 | tt | 25 | 1.80 | 0.299 | 0.00209 | 95.2 | 319 | 321 | 18.8 / 18.9 |
| nfet_01v8 | tt | 125 | 1.80 | 61.8 | 29.2 | 95.2 | 1.54 | 2.92 | 0.0908 / 0.172 |
| nfet_01v8 | ss_cold | 25 | 1.62 | 0.0738 | 0.00198 | 95.2 | 1,290 | 1,326 | 63.9 / 65.7 |
| nfet_01v8 | ss_cold | 125 | 1.62 | 20.6 | 27.7 | 95.2 | 4.62 | none | 0.229 / none |
| nfet_01v8 | ff_hot | 25 | 1.98 | 2.23 | 0.00219 | 112.5 | 50.5 | 50.6 | 3.7 / 3.7 |
| nfet_01v8 | ff_hot | 125 | 1.98 | 286 | 30.7 | 112.5 | 0.394 | 0.441 | 0.0288 / 0.0323 |
| nfet_01v8_lvt | tt | 25 | 1.80 | 4.09 | 0.00214 | 95.2 | 23.3 | 23.3 | 1.37 / 1.37 |
| nfet_01v8_lvt | tt | 125 | 1.80 | 416 | 29.9 | 95.2 | 0.229 | 0.247 | 0.0135 / 0.0145 |
| nfet_01v8_lvt | ss_cold | 25 | 1.62 | 0.431 | 0.00203 | 95.2 | 221 | 222 | 10.9 / 11 |
| nfet_01v8_lvt | ss_cold | 125 | 1.62 | 76.7 | 28.4 | 95.2 | 1.24 | 1.97 | 0.0615 / 0.0977 |
| nfet_01v8_lvt | ff_hot | 25 | 1.98 | 35.3 | 0.00224 | 112.5 | 3.19 | 3.19 | 0.233 / 0.233 |
| nfet_01v8_lvt | ff_hot | 125 | 1.98 | 2,070 | 31.4 | 112.5 | 0.0544 | 0.0552 | 0.00398 / 0.00404 |

The same at W = 7 um, the sense array's units and the per-um figures of doc/composition.md (per um the cards' bin
at this width leaks more than at 0.65 um for lvt and less for standard Vt):

| NMOS | corner | T (C) | VDD (V) | saved, VDD x dI (pW/um) | to VNEG, abs(VNEG) x I_well (pW/um) | P_IP (uW) | W_be (m) | W_be net (m) | W_be / W_be net, new design (m) |
|---|---|---|---|---|---|---|---|---|---|
| nfet_01v8 | tt | 25 | 1.80 | 0.111 | 0.00156 | 95.2 | 855 | 867 | 50.4 / 51.1 |
| nfet_01v8 | tt | 125 | 1.80 | 34.4 | 21.9 | 95.2 | 2.76 | 7.56 | 0.163 / 0.446 |
| nfet_01v8 | ss_cold | 25 | 1.62 | 0.104 | 0.00148 | 95.2 | 915 | 928 | 45.3 / 46 |
| nfet_01v8 | ss_cold | 125 | 1.62 | 28.5 | 20.8 | 95.2 | 3.34 | 12.3 | 0.165 / 0.607 |
| nfet_01v8 | ff_hot | 25 | 1.98 | 0.089 | 0.00164 | 112.5 | 1,264 | 1,288 | 92.5 / 94.3 |
| nfet_01v8 | ff_hot | 125 | 1.98 | 32.1 | 22.9 | 112.5 | 3.51 | 12.4 | 0.257 / 0.904 |
| nfet_01v8_lvt | tt | 25 | 1.80 | 23.6 | 0.00156 | 95.2 | 4.04 | 4.04 | 0.238 / 0.238 |
| nfet_01v8_lvt | tt | 125 | 1.80 | 1,471 | 21.9 | 95.2 | 0.0647 | 0.0657 | 0.00382 / 0.00387 |
| nfet_01v8_lvt | ss_cold | 25 | 1.62 | 2.29 | 0.00149 | 95.2 | 41.6 | 41.6 | 2.06 / 2.06 |
| nfet_01v8_lvt | ss_cold | 125 | 1.62 | 268 | 20.8 | 95.2 | 0.355 | 0.385 | 0.0176 / 0.0191 |
| nfet_01v8_lvt | ff_hot | 25 | 1.98 | 817 | 0.00164 | 112.5 | 0.138 | 0.138 | 0.0101 / 0.0101 |
| nfet_01v8_lvt | ff_hot | 125 | 1.98 | 19,484 | 23 | 112.5 | 0.00577 | 0.00578 | 0.000423 / 0.000423 |
<!-- breakeven.py: end -->

## Plots

Each plot is a generated file (doc/plots.py, `make plots`), from the run named under it.

**Leakage against code** (composition bench: the kit's nfet_01v8_lvt units at the sizes and drawn junctions of
ip/sense_array.sp; ss_cold and ff_hot mean their process and supply at the temperature shown). Solid: the 78
singles' current at A; dashed: twice the 30 stacks' current, which P1 sources into A. The dashed line stays below
the solid at every code, corner and temperature: no balance inside 0..31. Run ds, `signoff sim
signoff/cuewell.toml composition --corner tt,ss_cold,ff_hot --at temp=25,125`, 2026-12-23 02:54 (schematic
devices; 2.4 s wall).

![leakage against code](img/leakage.png)

**The loop's code against time, balance in range** (bench inrange: the whole IP with the search through
d_cosim, a test current from SNSB sized at the corner so that the balance falls at code 5, 15 or 26; dotted: the
balance, between the last code with the flag low and the first with it high). The loop walks up one code a
wait and then toggles across the balance: 4/5, 14/15 and 25/26. Run ds, `signoff sim signoff/cuewell.toml
inrange --corner tt --at temp=25 --at level=1,2,3 -j 2`, 2026-12-23 03:05 (extracted core; 552 s wall for the
three).

![code against time](img/inrange.png)

**The PW step** (bench settle, case 1: code 0 to 31 at 60 us, back to 0 at 260 us, 200 pF, BOOST as the
search drives it; the label gives that case's settling and peak). Run ds2, `signoff sim signoff/cuewell.toml
settle --corner tt,ss_cold,ff_hot --at cload=2e-10 -j 3` (`python3 doc/plots.py settle`), 2026-12-24 22:34
(extracted core; 495 s wall). That command exits 1, since ff_hot's 22.1 us is judged against buffer_settling's
20 us, whose row holds at ss_cold alone; the plot was drawn from its runs with `python3 doc/plots.py --plot
settle`.

![PW step](img/settle.png)

**Phase margin against load** (bench pm: the buffer's loop broken for AC, code 0 and 31, keep, boost and early
boost, the least). Run ds2, `signoff sim signoff/cuewell.toml pm --corner tt,ss_cold,ff_hot --at
cload=5e-11,1e-10,2e-10,3e-10,5e-10 -j 3` (`python3 doc/plots.py pm`), 2026-12-24 22:44 (extracted buffer,
schematic bias; 45 s wall).

![phase margin against load](img/pm.png)

**PW error against code with its mismatch spread** (bench dacbuf: V(PW) + 20 mV x code at each of the 32
codes; the 30 fixed-seed samples of the pwell_error row, and the nominal run). Runs ds, `signoff sim
signoff/cuewell.toml dacbuf --corner tt --samples 30`, 2026-12-23 02:56 (535 s wall), and the same with
`--samples 0` (the nominal run), 03:05 (extracted core).

![PW error against code](img/dacbuf.png)

## Layout

The drawn cells from layout/ (`make layout`), each passing DRC and LVS (the sense array, mirror and comparator
in run ci2 and every run since; the DAC and the buffer in runs ci9 and ci10). Sense array (singles and stacks interleaved
in one deep-n-well p-well, dummies and a guard ring), mirror (common centroid, P1a P2 P1b, MA over MB),
comparator (the pair interdigitated with dummies, INP shielded), DAC (the 31 res_high_po string units alike in
width, length and orientation in one row with a dummy unit at each end, the NMOS tree beside them in a VNEG
p-well in deep n-well; 86.2 x 75.7 um) and buffer (the input pair common-centroid ABBA with dummies, the NMOS
mirror load matched the same way, the output stage's 28 + 28 units, the Miller capacitor's six MIM units, Rz
and the load's RC; 226.8 x 87.3 um). Each cell's own row (signoff/CELL.toml): the DAC's largest tap error
against -20 mV a code over the 32 codes, at most 2 mV, 1.20, 1.10 and 1.31 mV at tt, ss_cold and ff_hot; the
buffer's offset as a follower, 0.029 to 0.050 mV, and its phase margin at 500 pF, 64.5 to 84.0 deg (run ci10).

![sense array](img/sense_array.png)
![mirror](img/mirror.png)
![comparator](img/comparator.png)
![dac](img/dac.png)
![buffer](img/buffer.png)

## Model

model/cuewell.va (module cuewell_model; ports c0 c1 c2 c3 c4 pw flag tdie vdd vss; parameter itest, the
bench's test current sunk from B) models the sense array, mirror, comparator, DAC and buffer in continuous
time; tdie is the die temperature in degrees Celsius as a voltage, so that a transient can ramp it. Its
defaults come from a fit at tt, 25 C (model/fit.py, from block simulations; the fit block of the file names its
run); a bench at another corner fits the model there. OpenVAF compiles it to build/cuewell.osdi, which ngspice
loads with pre_osdi. The model's own rows (model_trip_agreement, model_in_range, model_pw_error) are judged by
its bench, which fits the model at each corner and temperature; the table above quotes them from ci3. The
records below were made with the model as committed in
7474b49 (its defaults from the fit of tt, 25 C, run of 2026-12-23 02:38, as its fit block says).

## Records

Runs too long for CI, made with the model (doc/records.py, `make records`), each naming its run and listing its
failures:
- doc/records/tempramp.md: the closed loop (the search through d_cosim around the model, model/cuewell.va as
  committed in 7474b49, defaults from its tt, 25 C fit) while tdie ramps from 25 to 125 C and back, then to
  10 C with HOLD asserted below 25 C. Three runs: no test current (the loop rails at 31 throughout: the model
  balances nowhere in 0..31 either), 0.3 nA (balance 14 at 25.5 C, out of range above about 45 C), and 3.98 nA
  (balance 15 at 75 C, crossing the whole range during the ramp). The code reaches the model's balance, within
  one code, at the end of each plateau in all three; it lags the moving balance by 2 codes at most; it does
  not move while HOLD is asserted. No failures. Run rec, 2026-12-23 03:24 UTC (about 4 s wall a loop).
- doc/records/trips.md: the trip code over 200 mismatch samples: the model with sampled parameters (not block
  mismatch runs fed into it), offset vos ~ N(-3.37 mV, 2.4 mV) and mirror ratio rho ~ 2 (1 + N(0, 2.79 %)).
  With no test current every sample has trip 32 = balance 32 at 25 and 125 C (**convention**). With 0.3 nA at
  25 C the trips lie at 13 to 15 (the transistors' trip_in_range: 13 to 15 in ci2), and with 31.6 nA at 125 C
  at 14 to 17; every sample trips within one code of its own balance (0 codes in 176 and 187 of 200, 1 code
  in the rest). Run rec, 2026-12-23 03:24 UTC (0.5 s wall a case).

![the closed loop around the model through the ramp](img/record_tempramp.png)

Generated by doc/records.py from the run rec (model). Dotted: the model's balance at the moment's tdie; grey:
HOLD asserted.

![trip codes of 200 sampled models](img/record_trips.png)

Generated by doc/records.py from the run rec (model with sampled vos and rho).

## Not met or not built

As signoff/pending lists them, with their reasons: TFLAG's levels at ss_cold; budgets of the first cut (the
mirror unit's current, rho k's window, the buffer's current spread over the corners, now 12.2 % with the keep
bias); .dc's lost hysteresis; the in-range loop with VDD ripple at ss_cold, 25 C (2 codes, three attempts); the loop
with EQ's edges at a flop's 5 ns at ss_cold, 25 C, balance 26 (2 codes); a balance placed just above a code
boundary, decided a code low at 25 C (up to 0.47 of a step at ss_cold; doc/attempts/lean.md); and the n-well
monitor with the review's faults of its path, not built.

## The runs ds, ds2 and rec, one by one

Wall and CPU seconds as the generators measured them (CPU: the children's user and system time). At most two
ngspice runs at once, one thread each, on a machine shared with other work.

| run | command | started (UTC) | wall (s) | CPU (s) | result |
|---|---|---|---|---|---|
| ds | `make plots` (doc/plots.py --rerun), the six runs below, -j 2 | 02:54 | 1216 | 2082 | the plots of this datasheet |
| ds | `signoff sim signoff/cuewell.toml composition --corner tt,ss_cold,ff_hot --at temp=25,125 -j 2` | 02:54 | 2.4 | 4.0 | 6 runs, no balance in 0..31 (balance_code 32 in each) |
| ds | `signoff sim signoff/cuewell.toml pm --corner tt,ss_cold,ff_hot --at cload=5e-11,1e-10,2e-10,3e-10,5e-10 -j 2` | 02:54 | 7.9 | 14.7 | 15 runs; least 64.7 deg (ff_hot, 500 pF) |
| ds | `signoff sim signoff/cuewell.toml settle --corner tt,ss_cold,ff_hot --at cload=2e-10 -j 2` | 02:55 | 78.1 | 131.0 | 9.86, 9.92, 9.11 us; peaks 0.113, 0.071, 0.132 V |
| ds | `signoff sim signoff/cuewell.toml dacbuf --corner tt --samples 30 -j 2` | 02:56 | 535.1 | 1064.5 | worst 6.52 mV |
| ds | `signoff sim signoff/cuewell.toml dacbuf --corner tt --samples 0 -j 2` | 03:05 | 37.7 | 38.3 | nominal 1.25 mV |
| ds | `signoff sim signoff/cuewell.toml inrange --corner tt --at temp=25 --at level=1,2,3 -j 2` | 03:05 | 551.7 | 825.8 | balances 5, 15, 26; settled 4/5, 14/15, 25/26 |
| ds | the same six, one by one first (-j 1; inrange 954 s, dacbuf 1345 s) | 02:11 | | | the same figures |
| ds | `signoff sim signoff/cuewell.toml power --corner ss_cold,ff_hot -j 1` | 02:30 | 864 (both) | 865 | ff_hot 112.5 uW; **ss_cold failed** (doc/failures.md, 54) |
| ds | `signoff sim signoff/cuewell.toml power --corner ss_cold --schematic -j 1` | 02:46 | 366 | 367 | **failed** the same way (doc/failures.md, 54) |
| ds2 | `signoff sim signoff/cuewell.toml settle --corner tt,ss_cold,ff_hot --at cload=2e-10 -j 3`, commit 800a395's circuit | 2026-12-24 22:34 | 495.0 | 1348.2 | case 1: 14.6, 15.7, 22.1 us (tt, ss_cold, ff_hot); case 2: 17.0, 9.9, 18.1 us; peaks at most 0.018 V; exit 1 (ff_hot against the ss_cold row) |
| ds2 | `signoff sim signoff/cuewell.toml pm --corner tt,ss_cold,ff_hot --at cload=5e-11,1e-10,2e-10,3e-10,5e-10 -j 3`, the same circuit | 2026-12-24 22:44 | 45.4 | 117.2 | 15 runs; least 62.0 deg (ss_cold, 50 pF, early boost) |
| rec | `MODEL_COMMIT=7474b49 make records` (doc/records.py), tempramp: 3 loops of 190 ms and the balance sweeps | 03:24 | 16.0 | 12.8 | no failures (doc/records/tempramp.md) |
| rec | the same, trips: 4 cases of 400 model instances, and the itest sweep | 03:24 | 2.3 | 1.9 | no failures (doc/records/trips.md) |
| rec | the same records with the model of 813e2f4 (the same parameters and equations; one comment differs) | 02:46 | 18.9, 2.4 | 14.4, 2.1 | the same codes and counts |
