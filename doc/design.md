# cue-well: the design

cue-well holds the NMOS leakage of an always-on domain near its least value by driving the domain's p-well
below ground. It measures which way the leakage would fall, in the manner of the leakage-ratio monitor of
Neau and Roy ("Optimal Body Bias Selection for Leakage Improvement and Process Compensation Over Different
Technology Generations", ISLPED 2003, Section 3), and moves a 5-bit body-bias code one step at a time.

```
 IBIAS ->[bias]-- ib_cmp -->[comparator]-- flag --+-->[search.sv, d_cosim]-- code[4:0] -->[lshift x5]
            |                  ^A    ^B   ^EQ     |     ^CLK RST_N HOLD TMODE TCODE[4:0]      | VNEG..VDD
            |            +-----+-----+----+       +-> TFLAG (= flag in tester mode)            v
            |            | [mirror 2:1, cascoded] |      VREFN -0.62 V ->[dac: 31 R + NMOS tree]
            |            |  A |           | B     |                              | vdac
            |        [sense_array, nfet_01v8_lvt, |                              v
            |         DNW p-well = PW]            |      ib_buf ------------->[buffer: Miller, VDD..VNEG]
            +-- ib_buf -------------------------------------------------------^    | PW (200 pF)
       [vneg_ok: rail, bias and VDD detector, PW clamps; OK cuts ib_buf, BAD holds the buffer off]
                                                                           [tswitch]-> ATEST
```

## The principle

A single off NMOS (N1) leaks subthreshold current plus its drain junction's; a stack of two off NMOS (N2
over N3) leaks mostly junction current, because the stack cuts its subthreshold part by the stack factor s.
Reverse body bias lowers the subthreshold part and leaves the junction part; past the optimum, band-to-band
and junction currents rise. The monitor compares the single's total against a multiple of the stack's: a
cascoded 2:1 PMOS mirror copies the stacks' current at B into the singles' node A, and the sign of
V(A) - V(B) says which side is larger.

**Decision rule.** P2 (one unit, diode) carries the stacks' current at B; P1 (two units) sources twice
that into A against the singles. flag = 1 when V(A) > V(B): the junction share is above the set point, so
the code goes down (less reverse bias). flag = 0: subthreshold dominates, so the code goes up. Code 0 is
PW = 0 V and code 31 is PW = -0.62 V, 20 mV a step.

**The set point.** With m1 singles and m2 stacks, rho = 2 m2 / m1, and k the stack's whole junction current
at B (N2's drain plus its share of the middle node) over the single's, the currents balance where
I_sub1 (1 - rho/s) = (rho k - 1) I_j1. Where the loop balances, the leakage lies above its minimum by at most
(rho k - 1)/(1 - rho/s) plus one toggled code; rho k is chosen in 1.0 to 1.1 and rho below 0.8 of the least s.
The array has 78 singles and 30 stacks (rho = 0.769); doc/composition.md gives s, k and rho k per corner.

## What the kit's cards give

- nfet_01v8_lvt has no GIDL (agidl = 0) and no gate current; its junction current saturates in reverse bias
  (jss 2.75e-3 A/m2, jsws 6e-10 A/m) and grows about 10^4 times from 25 to 125 C. There is no band-to-band
  term, so on these cards the total leakage falls with reverse bias at every corner, and the least leakage
  over the 32 codes is code 31.
- ngspice's BSIM4 adds gmin x V across each junction; at the default gmin that is a thousand times the real
  junction current at 25 C. Every simulation runs with gmin 1e-18 S, abstol 1e-16 A, chgtol 1e-19 C and
  reltol 1e-4 (the [spice] options of signoff/cuewell.toml); the time step's truncation tolerance, trtol, is
  50 (5e-3 of each charge, tighter than ngspice's default 7e-3; doc/attempts/ci_time.md, attempt 4).
- The stack factor is 5.5 to 41 at L = 0.15 um, so rho/s_min = 0.2 (doc/composition.md).

**Consequence.** The mirrored currents never balance inside 0..31 on these cards, so the loop rails at code
31, which is also the minimum. The specification's leakage rows then hold without the monitor ever
deciding. A trip or balance outside 0..31 is written as code 32 in every bench. To show the monitor
deciding, the benches (never the IP) sink a test current from SNSB, which adds to the stacks' side and moves
the balance into the range: see "The monitor where it decides" below.

## Blocks

One file a block under ip/; the leaf blocks are the sign-off cells. ip/cuewell_core.sp wires them (the
analog core) and ip/cuewell.sp adds the search through ngspice's d_cosim.

| block | devices | ports | budget or key size |
|---|---|---|---|
| sense_array | 78 singles and 30 two-device stacks of nfet_01v8_lvt 7/0.15 in one deep-n-well p-well, separate instances | A B PW VSS VDD | rho = 0.769; widest-leaking W bin, so A's leakage per farad is high; junction areas as drawn |
| mirror | pfet_01v8 self-cascode units (MA 10/10 under MB 20/1, gates at B), P1 = 2 units, P2 = 1 unit, common centroid | VDD A B | ratio sigma under 3 % from 10 pA to 100 nA a unit |
| comparator | 5T OTA (nfet_01v8 pair 4/1), PMOS common-source output stage into a 12 nA sink, hysteresis by current steering, auto-zero switch | VDD VSS INP INN IB EQ HEN OUT | tail 0.1 uA; hysteresis a few mV; offset sigma 2.4 mV before the auto-zero |
| lshift | g5v0d10v5 down-shifter | VDD VSS VNEG IN OUT OUTB | no static current; out VNEG..VDD |
| dac | 31 res_high_po segments VSS..VREFN, g5v0d10v5 NMOS tree in a VNEG p-well | VDD VSS VNEG VREFN D0..D4 D0B..D4B OUT | tap error under 2 mV with the 1 kohm reference source |
| buffer | g5v0d10v5 two-stage Miller, PMOS pair, nulling resistor; keep and boost states, class AB in boost | VDD VNEG IB INP INN OUT DIS BST BSTB IBR | unity follower, 50 to 500 pF; 0.8 uA in keep, 8.8 uA in boost; offset from 64 um2 pair and mirror devices; DIS holds the output stage off |
| bias | mirrors of IBIAS | VDD VSS VNEG IBIAS OK BOOST IB_CMP IB_BUF IB_BR | 0.125 uA to the buffer in either state, and a diode of its own on 0.125 uA for the buffer's class AB chain (IB_BR); cuts the buffer's current while OK is low |
| tswitch | g5v0d10v5 pass gate in a VNEG p-well | VDD VSS VNEG EN PW ATEST | R_on under 0.5 kohm |
| bcomp | five binary-weighted metal caps (1 to 16 units of 0.78 fF) from the level-shifted code bits to B | D0..D4 B VSS | each code step lifts B by about what PW's step pulls it down |
| vneg_ok | rail, bias and VDD detector with hysteresis, release delay, PW clamps | VDD VSS VNEG PW IBIAS OK BAD | OK high 14 to 50 us after the rail (about -0.7 V), IBIAS and VDD (about abs(Vtp) + 0.4 V) are good; clamps PW to VSS |

Top pins (ip/cuewell.sp): VDD VSS VNEG VREFN IBIAS CLK RST_N HOLD TMODE TCODE[4:0] PW ATEST TFLAG CODE[4:0]
SNSA SNSB. SNSA and SNSB are the sense nodes A and B themselves, as probe ports.

## The search (rtl/search.sv)

Every WAIT clocks (16, 488 us at 32.768 kHz) the code moves one step on the flag, through a two-flop
synchroniser, saturating at 0 and 31. Reset and a bad rail (vneg_ok low) put code 0 at once, with no clock;
HOLD freezes the code (the microcontroller asserts it below 25 C). HOLD and TMODE reach the loop's register
through two-flop synchronisers of their own. In tester mode (TMODE = 1) the code is
TCODE and TFLAG is the flag, both combinational, so that a tester needs no 32 kHz clock; ATEST then carries
PW. eq is high for the one clock after each decision (never in tester mode). It drives the core's EQ: the
comparator's auto-zero then sets A to B, so every wait starts with A at B.

boost is high for one clock (BOOST = 1, 30.5 us) after each decision that moves the code, and drives the core's
BOOST: the p-well's buffer runs on its full bias while PW steps, and on its keep bias between steps, where the loop
decides (a decision at a rail moves nothing and brings no boost, so a railed loop stays in keep). boost is also
high while reset or a bad rail clear the loop and through the release synchroniser's two clocks and the window
after them, and in tester mode: the tester steps the code at will and reads ATEST once PW has settled, with no
clock. Cleared or in tester mode it is loaded asynchronously, so that with CLK stopped it stays on after tester
mode until clocks come, and through TMODE's synchroniser and the window after it when they do.

## The monitor where it decides

The first cut's loop, with the balance moved into the range by a test current, cycled over three to seven
codes: A (the drains of the 78 singles, about 0.4 pF against an output resistance near 1 Gohm at 25 C)
moves only 30 to 40 mV in a wait, and the comparator's 12 to 27 mV of hysteresis was as wide as A's step per
code. A kept the memory of earlier codes, and so did the comparator.

The mend has two parts.
- **Auto-zero.** For the one clock after every decision (eq), a switch closes the OTA's output onto its
  INP input: the OTA follows B, so A starts every wait at B plus the OTA's offset and then moves only by the
  new code's current difference. The loop forgets where A was left, and the offset is cancelled in the
  decision that follows. The charge that resets A comes from the OTA. A plain short from A to B was tried
  first: it takes A's charge from B, the mirror's diode node, which P2 makes good over the next wait and P1
  mirrors twice into A, so the loop stopped a code early while walking up (doc/failures.md).
- **The auto-zero leaves the comparator at its trip point.** The output stage's threshold on Y lies near
  V(B) at 25 C, where the auto-zero leaves Y, so the static trip lies 0.1 to 0.5 mV (ss, 25 C) and 0.8 to
  1.2 mV (tt, 25 C) below the auto-zero's point (bench lean, runs ln_ss_c and ln_tt_c, 2026-12-24; "comparator"
  below). The drawn comparator keeps OUT and EQB away from INP (0.12 and 0.14 fF into A): the release,
  with its switch's channel charge, moves A - B by -0.06 to -0.29 mV only (case az of the same runs, codes 6
  to 26), a few hundredths of a code's step.
- **No hysteresis in the loop.** Started at its trip point, a comparator with hysteresis latches on the
  release's kick and then needs A to move by the hysteresis's width. The hysteresis (3 to 7 mV, a 0.028 share
  of the tail steered) is therefore on in tester mode only (HEN = TMODE), where the tester reads the flag as
  it stands. In the loop the flag is read once a wait, through the synchroniser, after A has moved by one
  code's current difference for a whole wait.

A's signal is one code's current difference over the decision's window, on about 0.85 pF (A, the singles'
drains, measured by its slope). The window is 13 clocks, 397 us: EQ falls one clock after the decision, and the
flag that the next decision uses is the one that the synchroniser's first flop took two clocks before it
(rtl/search.sv: 16 clocks a wait, less the auto-zero's clock and the synchroniser's two). That is 0.9 mV a code
at ss, 25 C with the balance at 26 (1.9 pA), 2.6 mV at 15 (5.5 pA), and 7 to 19 mV at tt, 25 C. It is hundreds of mV at 125 C. At ss, 25 C, B is the limit. Each
code step lowers PW by 20 mV, and the stacks' junctions couple -1.8 mV of it into B. P2 (tens of pA, about
1 nS) takes milliseconds to restore B, so while the loop walks up, P1 sources some 8 pA too much and the loop
turns a few codes early. It then creeps to the balance as B recovers, which takes about 20 waits. The
in-range bench therefore runs 24 waits after the walk (doc/failures.md, 45). It still stops one code below the
balance at ss, 25 C without help. **B's kick cancelled (bcomp).** Binary-weighted metal caps from the
level-shifted code bits (VNEG..VDD, 2.8 V) to B give B the opposite kick at every step: a step of the code by
one moves the weighted sum of the bits by one unit, 2.8 V x 0.78 fF = 2.2 fC, against C_jB x 20 mV from PW's
step through the stacks' junctions. With them the loop toggles at the balance at every corner, 25 and 125 C,
and every level (run ci4; doc/attempts/loop_in_range.md, attempts 10 and 11). The caps are the kit's
cap_vpp_01p8x01p8_m1m2_noshield as its capacitance alone: the card's ohm resistors on B left the tester bench
without a start at ss_cold (doc/failures.md, 55 and 56).

**Held-out balances and a balance that moves down.** The in-range bench also puts the balance at codes 10 and
20, between the thirds (row loop_in_range_levels, tt and ss_cold at 25 C, where B recovers slowest). The bench
follow runs the same loop with the balance moving in mid-run: the loop walks up to the balance at 26, then the
test current steps (in 10 us) to the value that puts the balance at 15, and the loop must follow it down (row
loop_follows_down, every corner, 25 C). With bcomp the loop toggles at the balance at every held-out level
(9/10, 19/20) and follows the balance down to 14/15 at every corner. At ss, 25 C what B's slow recovery leaves
shows as the direction of approach: walking up, the loop first toggles one code below the balance (8/9, 18/19,
24/25) and moves onto it within 5 to 17 decisions; walking down, it first toggles one code above (15/16) and
reaches 14/15 a few decisions later. B lags as a low pass of about C_B nVt / I_B, some 2 ms at tens of pA (an
estimate, not measured); bcomp cancels the kick, not this lag. The follow bench's waits: 8 after the walk up
(ss_cold toggles 24/25 there, within a code) and 12 after the move (at ss_cold 14/15 comes from the 15th to the
17th decision after it), chosen from runs with 24 of each at every corner.

**A lean against the direction of the step (study, benches/lean.py; doc/attempts/lean.md).** The rows' balances lie
mid-step, where the loop, once at the balance, toggles at the static trip (runs pr_tt_d and pr_ss_c: tt and
ss_cold, 25 C, levels 1 to 3, every decision's flag there equal to a .dc of the core with A free, 2026-12-24); at
ss_cold the lower code keeps only 0.4 to 1.4 mV of A - B against a step of 1.3 to 2.8 mV, and the walk up first
stops one or two codes low. A balance placed just above a code boundary is decided a code low: at ss_cold, 25 C,
with inet 0.2 of a step below zero at the code under the balance, balances 9, 16 and 23 toggle 7/8, 14/15 and 21/22
(runs pl_ss_9, pl_ss_16, pl_ss_23); at tt, 25 C, with 0.1 of a step, balances 7, 16 and 27 toggle 5/6, 14/15 and
25/26 (pl_tt_7, pl_tt_16, pl_tt_27). As the decision's threshold against the static trip, in fractions of a step
(bench lean, runs ln_ss_c and ln_tt_c, with the low-power buffer), a code entered from below leans low by 0.46 to
0.47 at ss_cold (codes 8, 15, 22) and 0.14 to 0.37 at tt (codes 6, 15, 26), 25 C; entered from above, by -0.04 to
+0.09. The comparator is not the cause (no step: -0.08 to +0.08). The stacks are: their middle node, whose DC value
hardly moves with PW, follows PW's step through its junction (0.53 of it) and settles back over 0.4 to 1.3 ms at
ss, 25 C, so in the wait after a step down of PW the stacks draw more than at either code's rest (the sense array
alone, A and B held: -0.45 to -0.74 of a step at ss_cold). The lag adds up over a walk (five steps up: -0.76 and
-1.25 at codes 8 and 15, run ln_ss_seq_c), which is why a walk up first stops low and creeps up. The low-power
buffer took away the interim buffer's 30 mV dip of PW at the release (PW now moves by less than 0.3 mV across it),
but the end of each boost pulls PW down by about 3 mV over the next 60 us, back by the sample: XCY takes more than
o1a's charge at 25 C. That adds -0.05 to -0.20 of a step at ss_cold (BOOST held past the sample, run ln_ss_bh); XCY
at about 37 fF cuts the fall to 1 mV at ss_cold, 25 C (run ln_ss_cy4), but its size is set by the settling rows at
-40 C and 125 C, which were not rerun. **A mend at the cause, studied, not made:** the 30 middle nodes joined into
one and lifted at each step by a second binary ladder of caps from the level-shifted bits, as bcomp does for B (one
kit unit of 0.78 fF: about 100 fF of middle junctions x 20 mV over the bits' 2.6 to 2.8 V). On the extracted array
with the nodes joined in the netlist (study parameter mcomp of benches/lean.py and benches/inrange.py) the sense
array's lag falls to -0.06 to -0.10 of a step at ss_cold and to 0.05 or less at tt, the lean after five steps up to
-0.32, and the in-range rows at ss_cold walk straight to the balance and toggle there (run rw_ss_mc; follow met,
fw_ss_mc); placed balances 9 and 16 toggle 8/9 and 15/16 (error 1), 23 mostly 22/23 (runs pl_ss_9_mc to
pl_ss_23_mc). What is left then leans low in both directions, up to 0.3 of a step at tt, code 26: the end of the
boost's fall of PW. Drawing it needs a contact on each middle diffusion (now uncontacted, 0.21 um), which moves the
stacks' junctions and so the composition, and a port for the joined node from the sense array to the core and
bcomp. Open.

**Supply movement within a wait.** The auto-zero cancels whatever VDD did before a wait, not what it does during
one. B follows a VDD step by about three quarters (the mirror's gates), A by about a fifth, so at ss, 25 C a
10 mV step inside a wait is worth about 1.6 codes (doc/crossings.md, "Supply movement within a wait"). The row
loop_vdd_ripple judges the in-range loop with +-10 mV of 1.1 kHz ripple over 14 decisions, one beat of the
ripple's edges against the waits. It is met at tt and open at ss_cold (signoff/pending): a gate load at A that
follows VDD as B does cut the shift but not the miss (doc/attempts/loop_vdd_ripple.md).

Tried and dropped: a cascode between A and the singles (and between B and the stacks), gates at B. It makes
A swing hundreds of millivolts a code, but the .dc sweeps of the whole core then land on false solutions
near the balance under gmin and source stepping, so trip and balance could not be trusted. Without any
equalising (hysteresis cut alone) the loop toggled at the balance at tt, 25 C but wandered over five codes at
ss, 25 C, where A's time constant is longer than a wait (doc/failures.md).

**The test current (benches only).** A sink from SNSB with 0.1 V of compliance and 1 Tohm across. The trip
bench takes it as a parameter (0.6, 0.3 and 0.14 nA put the balance at codes 5, 12 to 14 and about 25 at tt,
25 C). The inrange bench sizes it at each corner and temperature from a .dc of the core, so that the balance
falls in the lower, middle or upper third (between codes 4 and 5, 14 and 15, 25 and 26). The tester bench uses
13 off nfet_01v8_lvt singles at zero body bias, whose leakage follows process and temperature like the
array's.

## Bench environment

Every deck: VDD {vdd}; VNEG {vneg} through 100 ohm; VREFN -0.62 V through 1 kohm; IBIAS 1 uA from VDD with 10 Mohm
across (the sequence bench's IBIAS-late and IBIAS-missing cases excepted: there the pin carries no current at all
until its source comes, as the datasheet's integration rule 8 asks); CLK 32.768 kHz through 1 kohm; PW 200 pF to
VSS ({cload} where swept); ATEST 1 Mohm to VSS in tester mode, with the pad's ESD diodes to VNEG and VDD. The
closed-loop benches' clock is a smooth square wave, tanh(20 sin(2 pi f t)), 10 to 90 % in about 0.5 us: a pulse
source's corners cost the solver 16 time points an edge (doc/failures.md, 46). One thread a run, fixed seeds, only
the nodes measured are saved.

## Benches and rows

| bench | kind | measures | rows |
|---|---|---|---|
| leak_search | command | closed loop from reset until settled, then the 32-code leakage sweep in tester mode on the same run | leak_at_settled, leak_halved_125, whole_circuit_tt |
| inrange | command | the balance moved into the range by a test current sized at the corner on the two codes beside the target, the balance read on the seven codes around it (all 32 if it is not among them); closed loop from reset; settled codes against the balance; the mean power from VDD and the rail over the last four waits, as bench power counts it | loop_in_range, loop_in_range_settled, loop_in_range_levels, loop_in_range_levels_settled; quiescent_power_toggling (level 2, tt, 25 C) |
| follow | command | benches/inrange.py with the balance moved down in mid-run (26 to 15, the test current stepped half a wait after 34 waits); settled codes after the move against the new balance | loop_follows_down, loop_follows_down_settled |
| trip | deck | .dc of the core: balance through the 32 codes (A held at V(B)), then trip (first code with the flag high, A free) through codes 0 to balance + 3 (a trip above them fails the rows either way); the closest approach only nominal with no test current | trip_vs_balance; with itest: trip_in_range, trip_in_range_thirds, trip_balance_in_range |
| settle | deck | full steps 0 -> 31 -> 0 into 200 or 500 pF in two cases, BOOST high for each step's clock then keep (the loop's steps), and BOOST high throughout (tester mode): settling to 5 mV, and PW's peak after the full step up, the worst of both cases | buffer_settling, settle_pw_peak |
| pm | deck | the buffer's loop gain, broken for AC, {cload}, codes 0 and 31, keep and boost | buffer_phase_margin; buffer_pm_keep, buffer_pm_boost, buffer_pm_boost_early |
| kick | deck | the core settled in keep at codes 15 and 31, PW's load split half to VDD, VDD stepped +100 mV and back: PW's recovery to 5 mV and its peak | pwell_kick_recovery |
| dacbuf | deck | all 32 codes, each an operating point of the core in keep: largest abs(V(PW) + 0.02 code) | pwell_error (30 samples at each corner) |
| tester | deck | tester mode, all codes, CLK running and held low, a test current from SNSB: ATEST against PW, TFLAG against the flag, codes with the flag high | atest_error, tflag_mismatch, tflag_levels |
| power | deck | the whole IP from reset, railed at code 31 after the walk (no test current), average over four waits; the currents from VDD and the rail | quiescent_power, quiescent_power_low |
| sequence | deck | power-up orders, VNEG late or missing, its collapse, a droop of a weak rail at code 31, IBIAS late or missing (no 10 Mohm path, a domain's deep n-well as a junction on PW), VDD drooped below its gate and cycled to 0 V with the rail kept, from the released state; p-well load {cload} (50, 200, 500 pF) | sequence_pw, sequence_vneg, sequence_vneg_current, sequence_ok_returns, sequence_ok_early; sequence_pw_loads, sequence_bias_missing_ok, sequence_bias_missing_code, sequence_bias_late_returns, sequence_ok_early_loads |
| composition | deck (no row) | I_sub, I_j, s, k of single and stack per code; gmin check | design data |
| model | command | the Verilog-A model fitted from block simulations at the corner; its trip code against the core's by .dc, with no test current and with the balance in each third; the model's PW error | model_trip_agreement, model_in_range, model_pw_error |
| logic | command, no corners | the search through d_cosim closed around the model: each decision against the flag, the rails, HOLD, tester mode with CLK stopped, vneg_ok, settling at the balance | logic_bench |
| reset | command, no corners | the search in Icarus from power-up, three orders: output bits X or Z after reset and after vneg_ok falls | logic_reset |
| flow | command, no corners | the search through the stock OpenROAD flow on sky130hd, slow and fast corners, 5 % derate: violations after detailed routing, worst setup and hold slack, the logic's power | flow_violations, flow_setup_slack, flow_hold_slack |

## Budgets

- Power at tt, 25 C, railed at code 31 (bench power, run pw4, `signoff sim signoff/cuewell.toml power --corner
  tt,ss_cold,ff_hot`, 2026-12-24 06:06 to 06:10): 5.61 uW (limit 10, row quiescent_power_low: met); 4.72 uW at
  ss_cold (-40 C) and 8.23 uW at ff_hot (125 C). By block at tt (an ammeter on each block's VDD, VNEG, VREFN and
  IBIAS pins in a scratch copy of the same deck, run pwb4, 06:12; P = VDD I(VDD) + abs(VNEG) I(VNEG)): buffer
  2.64 uW (0.988 uA from VDD, 0.861 uA into the rail), IBIAS's 1.12 uA 2.02 uW (the bench's source hangs from VDD,
  so the diode's current is counted), vneg_ok 0.56 uW (0.223 and 0.161 uA), comparator 0.25 uW (0.141 uA: its tail
  and output stage), the bias block's copies 0.14 uW (77 nA), the level shifters and the mirror 2 nW. VREFN's
  1.20 uA through the DAC's string (0.75 uW) is not a supply and is not counted. The same ammeters in copies of
  run pw4's decks at ss_cold and ff_hot (run pwb4, 06:36 to 06:38): at ss_cold (-40 C) buffer 2.24 uW, IBIAS 1.78,
  vneg_ok 0.42, comparator 0.19, bias copies 0.10; at ff_hot (125 C) buffer 3.12 uW, IBIAS 2.27, the five code
  level shifters 1.43 (145 nA each from VDD, against 0.2 nA at tt), vneg_ok 0.73, comparator 0.39, bias copies
  0.18, the mirror 0.11 (the sense array's current). The search's logic: 0.054 uW at tt (routed, bench flow, signoff sim, 2026-12-23 02:23).
- Power toggling at the balance (bench inrange, level 2, tt, 25 C, the balance at code 15, the loop settled
  14/15: run ir4, `signoff sim signoff/cuewell.toml inrange --corner tt --at temp=25 --at level=2 --at ripple=0`,
  2026-12-24 06:17 to 06:19): 6.77 uW (limit 10, row quiescent_power_toggling: met), the buffer's boost for the
  clock after each of the four decisions adding 1.16 uW to the railed figure. At 25 C on the other corners'
  process and supplies: 5.69 uW (ss_cold) and 8.17 uW (ff_hot), both settled 14/15 (run ir4c, the same command with
  `--corner ss_cold,ff_hot`, 06:29 to 06:33).
- Sense nodes: A and B within 10 mV of where they settle, half a wait (244 us) after the code steps from 30 to 31,
  at ss, 25 C: 1.02 mV (A) and 1.22 mV (B) against a run held at 31, and A - B 0.37 mV apart where the next
  decision reads it (bench sense_settle, `--corner ss_cold --at temp=25`, run sset4, 2026-12-24 06:21, the drawn
  cells extracted): met. The first cut's 11.2 mV came from a scratch transient that was not run again.
- PW error: reference source 1.2 mV, string and tree 2, buffer offset (untrimmed, 64 um2 devices) and gain
  about 4, leakage 1.
- Trip: the comparator's offset and hysteresis, referred to A's integrated current difference, are a few
  percent of one code's step; the mirror's ratio error (sigma under 3 %) is inside the mirrored currents.
- Settling, in boost: slew about 5 us (1.0 uA into 7.6 pF for 0.62 V) plus linear settling, within the step's
  boost clock (30.5 us); then keep takes over, and PW moves by a few mV of the 5 mV band as it does (buffer).
- CI: the whole `.ci/run`, faults included, within 30 minutes on 8 cores and under about 9,000 CPU seconds:
  met in ci10 (1,245 s, 7,590 CPU s) and ci11 (1,243 s, 7,791) before the low-power buffer; **not met** in ci12 of
  cfb7af9 (2,044 s, 12,609 CPU s; signoff/pending, ci-cpu): every bench rose by about half, settle and sequence by
  more (doc/attempts/ci_time.md holds the earlier attempts at the cost).

## Block notes

Why each drawn block is sized as it is; the device lines of ip/*.sp carry the short reasons.

### sense_array

Singles N1 (m1 = 78, drains at A) and stacks N2 over N3 (m2 = 30, N2's drain at B); every gate and
every outer source at VSS, every body at PW; the deep n-well is tied to VDD.
Sizes (doc/composition.md, from benches/composition.sp):
 - W = 7 um, L = 0.15 um: minimum length like the logic's NMOS; 7 um is the kit's widest-leaking bin
   per micron (narrow-width effect), so the leakage per farad of drain, which sets the settling of A
   and B at 25 C, is about 4 times that of a 1 um device. One finger: one drain diffusion per unit.
 - rho = 2 m2/m1 = 0.769. Measured (composition bench, tt/ss_cold/ff_hot, 25 and 125 C, codes 0..31):
   s = 3.9 to 41, so rho/s_min = 0.20 (limit 0.8); k = 1.22 to 1.38, so rho k = 0.94 to 1.07 (1.0 to
   1.07 except ss at 25 and 125 C and tt at 125 C, lowest codes). No balance in 0..31 anywhere: the loop
   rails at code 31, which is the least total leakage (doc/composition.md).
 - m2 = 30 puts the mirror unit (P2 carries all 30 stacks) at 12 pA at tt 25 C code 31 and 76 nA at
   ff 125 C code 0, inside the mirror's 10 pA to 100 nA (ss 25 C code 31: 2 pA, below it).
Junctions as drawn: outer diffusions contacted, 0.29 um long (ad = 0.29 W, pd = 2 (W + 0.29), gate edge
included: BSIM4 permod = 1); the N2/N3 middle diffusion uncontacted, 0.21 um long (minimum poly
spacing), split half to N2's source and half to N3's drain (as = ad = 0.105 W, ps = pd = W + 0.21).
Every unit is its own instance (mismatch draws are per instance); layout: three rows of singles and
stacks interleaved, a dummy at each row's ends, a PW tap ring and tap rows, the deep n-well tied to VDD.
The middle node's lag (study, doc/attempts/lean.md): the middle diffusion's junction couples 0.53 of each
20 mV step of PW into the middle node, whose DC value does not move with PW, and the node settles back through
the off devices' own pA over 0.4 to 1.3 ms at ss, 25 C. Meanwhile the stacks draw from B as if the code had
moved less, or the other way (0.45 to 0.74 of a step's current over a wait at ss_cold, 25 C, run ln_ss_c), and
the in-range loop leans against the direction of each step. Joined into one node and driven from the code bits
through a binary ladder (0.78 fF a unit, as bcomp drives B), the middle nodes settle with each step and most of
the lean goes (bench lean and inrange, study parameter mcomp, runs ln_ss_mc1 and rw_ss_mc, 2026-12-24). Not
drawn: it needs each middle diffusion contacted, which this layout avoids so that the stacks' junctions stay
the netlist's (0.21 um, uncontacted), and a port to the core.

### mirror

P2 (1 unit) is diode-connected at B and carries the stacks' leakage; P1 (2 units, separate instances)
sources twice that into A against the singles. Each unit is a self-cascode (Vittoz): a long device MA
at VDD and a wide cascode MB below it, both gates on B. No bias pin: MB's 20 times larger W/L sets
MA's drop near Ut ln(1 + 20) (60 to 150 mV from 10 pA to 100 nA), so the cascode works from deep weak
inversion up to 100 nA with no bias current, and the x nodes of P1 and P2 sit at equal voltages.
Matching: MA holds the ratio (MB takes about 1/20 of it): sigma(Vt) = 5.856 mV um / sqrt(100 um2) =
0.59 mV; sigma of the 2:1 ratio = sqrt(1 + 1/2) x 0.59 mV / (n Ut = 33 mV) = 2.2 % in weak inversion.
Measured (30 seeds, tt and ss, 25 C): 2.7 % at 10 pA, 1.9 % at 1 nA, 1.6 % at 100 nA.
Floor: at 125 C the units' own drain-junction and off currents (about 0.1 to 1 nA at ff) set the
least current that is mirrored; the stacks carry 15 nA or more there.
Drains at A and B are MB's: one finger, the junction kept to one W = 20 um diffusion.
Common centroid: P1a P2 P1b in a row, MA over MB in each column, dummies at both
ends: A's two units straddle B's.

### comparator

A 5T OTA (nfet_01v8 input pair 4/1 in weak inversion, pfet_01v8 mirror load 4/2), a current-limited output
stage, hysteresis by current steering while HEN is high, and an auto-zero switch on EQ (ip/comparator.sp).
OUT = VDD when V(INP) > V(INN) (INP = A, INN = B in the core).
Currents: IB, 52 nA from the bias block (its comparator branch, 0.42 of a diode unit, l 4 as the units), into
the diode MN0 (3.75/4); the tail MT (7.5/4) doubles it, 104 nA, which still slews A (0.85 pF) at 0.12 V/us in
the auto-zero; the output stage's sink MNI (0.84/4) copies 0.224 of it, 12 nA; the hysteresis source MH
(0.42/8) 0.028 of the tail. About 0.17 uA from VDD in all, against 0.5 uA and more before.
Orientation: INN's device feeds the diode load M3, INP's device drives the output node Y, so Y falls
when INP rises. With INP far above INN, INP's device can carry no more than M4 mirrors from INN's, so
both carry It/2 and Y rests just above the tail node, at V(INN) - Vgs(It/2).
**Output stage.** A PMOS common source MPI (0.42/0.25, gate at Y) into the 12 nA sink MNI: OUT rises when Y
falls below VDD - Vsg(MPI at 12 nA). It replaced an inverter (PMOS 8/0.15 over NMOS 0.42/8) whose crossing
current, with Y resting at its threshold, was about 1 uA at ss for one clock of sixteen; the stage's current
is its sink's 12 nA at most, and OUT falls at 0.6 V/us into 20 fF (ip/comparator.sp), well inside the clock. Its
threshold on Y is set where the auto-zero leaves Y: Y = A = about V(B), so Vsg(MPI) at 12 nA is made VDD -
V(B) at 25 C (0.64 V at tt, short l 0.25 for a low |Vt|). The comparator then starts each wait at its trip
point: the static trip (A held at B + v, the flag at VDD/2) lies 0.12 to 0.45 mV below the auto-zero's point
at ss, 25 C (codes 8 to 22) and 0.77 to 1.24 mV below it at tt, 25 C (codes 6 to 26) (bench lean, runs ln_ss_c
and ln_tt_c, 2026-12-24, with the low-power buffer), a few hundredths of a code's step. A threshold 0.24 V lower put the first trip 2.2
mV off at ss, 25 C (ip/comparator.sp's notes: the OTA's gain from A to Y is about 100).
Hysteresis, while HEN is high (tester mode; MHE switches it): MH sinks Ih = 0.028 It (W/L 0.0525 against
MN0's 0.9375), steered into Y while OUT is high (holds Y low) or into X while Y is high, i.e. OUT low (raises
M4's current, holds Y high). Both switches are NMOS: a PMOS switch from X (VDD - 0.8 V at ss) would not turn
on at ss. Flipping then needs I1 - I2 = +-Ih, i.e. V(INP) - V(INN) = +-2 n Ut atanh(0.028), about +-2 mV at
25 C in weak inversion: 3.5 to 7.7 mV wide extracted, with a nominal offset of 2.8 to 4.1 mV (rows
comparator_offset and comparator_hysteresis, `signoff run signoff/comparator.toml`, tt, ss_cold, ff_hot,
2026-12-24 04:58). In the loop (HEN low) it is off: started at its trip point by the auto-zero, a comparator
with hysteresis would latch on the release (doc/failures.md, 45).
Auto-zero: while EQ is high (one clock after each decision) a PMOS switch closes the OTA's output Y onto
INP, so the OTA follows INN: the sense node A is set to B plus the OTA's own offset, and then moves only by
the new code's current difference; the offset is cancelled in the next decision. The charge comes from the
OTA, not from B: a short from A to B takes it from the mirror's diode node, which P2 then makes good and
P1 mirrors twice into A (doc/failures.md). Off, the switch's gate sits at VDD, above Y and INP.
Budget at tt: IB 65 nA (the bias block's copy) + tail 0.13 uA + the output stage's 12 nA at most + Ih 4 nA in
tester mode. Measured railed at code 31 (ammeters on each block's pins in a scratch copy of the power bench, run
pwb4, tt, 2026-12-24 06:12): 141 nA from VDD into the comparator (its tail and output stage) and 77 nA into the
bias block (the comparator branch's stack and copy, IB among them), 0.39 uW together; the first cut's 0.92 uA,
1.7 uW.
Measured, the drawn comparator alone (benches/comparator_trip.sp with IB 65 nA, `signoff run
signoff/comparator.toml`, 2026-12-24 03:52): offset 2.81 to 4.11 mV (ff_hot; limit 5), hysteresis 3.48 to 7.70
mV (ff_hot; limit 1 to 10); the first cut gave 3.23 to 4.01 and 3.26 to 6.06. In the loop, the in-range bench
at level 2 (balance 15, 25 C) settled 14/15 at tt and ss_cold, the same decisions as the first cut at tt (runs
ir2_tt, ir2_ss_cold, `signoff sim signoff/cuewell.toml inrange --corner tt --at temp=25 --at level=2`, 03:58).
Layout (layout/comparator.tcl): the input pair ABBA with dummies, the load the same; IB's copies beside their
diode MN0 in its orientation and length (the tail on one side, the output stage's sink on the other); INP (A)
runs between quiet tracks (IB and X; VDD and X), and OUT and EQB take the last m3 columns, away from INP's:
INP to OUT 0.12 fF and INP to EQB 0.14 fF extracted (doc/failures.md, 43 and 83). An OUT column next to INP's
coupled 0.42 fF, about 0.9 mV on A at each flip of OUT.

### buffer

unity follower that drives the p-well PW (200 pF nominal, 50 to 500 pF), VDD to VNEG (-1.0 V rail), in two
states that the search chooses with BOOST (ip/cuewell_core.sp shifts it to VNEG..VDD: BST and its complement BSTB):
keep (BST low), in which the loop decides and PW rests between steps, and boost (BST high), for one clock (30.52 us)
after each decision that moves the code, while the loop is cleared (reset, rail fault) and in tester mode.
Two-stage Miller on g5v0d10v5: PMOS pair (n-well tied to the tail node, no body effect, for headroom at ss -40 C
with the input at 0 V) into an NMOS mirror; NMOS common-source second stage with a PMOS current-source load;
Miller capacitor Cc (6 units, 7.6 pF) with a res_high_po nulling resistor Rz (150 kohm at tt).

Bias: IB is sunk by the bias block, one unit of 0.125 uA in either state. Every PMOS of the mirror and output
stage is the unit w 2 l 1 (XMP0's size, the diode), every output NMOS the unit w 2 l 1; a group of N units is
written m=N.
- Keep: the tail is sixteen units in series (one sixteenth of the diode's W/L, so that it tracks the unit over the
  corners): about 8 nA, so gm1/Cc puts the crossing at 1.4 to 1.6 kHz at every corner and load, far under the
  output pole gm5/CL even at 500 pF, where the keep stage's gm5 is least. The output stage is 5 NMOS units on o1
  and 5 PMOS units on ibl (tied to IB through XSR): 0.63 uA, deep in weak inversion (gm/Id about 22), the current
  that puts gm5/(2 pi 500 pF) well above the crossing. Slew in keep: 8 nA into Cc, about 1 mV/us.
- Boost: eight more tail units behind the drain switch XSWT (1.0 uA, slew 0.13 V/us into Cc), and fifty more
  units on each side of the output stage, switched at their gates (g5b to o1 or VNEG, g6b to ibl or VDD), never
  at a node that would float in keep. Each boost group runs at its keep group's current density, so o1 and ibl
  rest at the same voltages in both states and the switch-over moves PW by no more than the offsets' difference
  (about 1 mV). The zero of Rz and Cc does not scale with the bias: Rz is set for the boost state (zero near
  140 kHz, under the output pole at 500 pF); in keep the loop crosses a hundred times lower, where Rz plays no part.
  In boost at 500 pF the loop crosses above the output pole and takes its margin from that zero, which sits
  highest at ff_hot (res low, 125 C), while a lower zero or more output units lift the crossing at 50 pF into the
  higher poles at ss_cold: eight tail units (twelve left 59 deg at ff_hot, drawn) lower the crossing at every load.
- Class AB in boost: ibl follows IB through 1.8 Mohm (nine res_high_po units) and follows o1 through Cq (3.2
  pF) above about 25 kHz (tau about 7 us at tt), so a falling o1 turns the output PMOS on (the full step up, PW
  sourced on demand) and a rising one turns it off. In keep ibl is tied to IB, and Cq's other plate q sits on o1r,
  a replica of o1's level (one output unit pair, the NMOS as a diode), so that Cq neither loads o1 nor carries a
  VDD step's charge into it. The NMOS switches take bb = NOT BSTB and kk = NOT BST (two small inverters), which
  the level shifter's order (BST rises before BSTB falls, BSTB rises before BST falls) keeps from being high at
  once; with BST and BSTB on two NMOS switches of one node, o1 was pulled 0.15 V down at each end of a boost.
- Late boost: the class AB network keeps a memory of each step. While o1 is away from its level during a step, Cq
  charges through the load resistors; after the step up ibl stood 30 to 40 mV above IB and decayed over about 10 us
  at ss_cold (with the first cut's 1 Mohm), and the loop held o1 3 to 7 mV below its level to make up for it. At the
  end of the boost the keep loop (1.5 kHz) then took some 100 us to take that back: PW 4 to 9 mV high after the step
  up (doc/failures.md). A delay inside the buffer shortens the memory early in each boost: bstd starts from VNEG,
  takes the charge of its source's inner nodes (held at VDD in keep) as the drain switch XDSW closes, then ramps on
  a third of a unit (three units in series) into XDCAP (16 um2 of PMOS gate, about as much again in its wiring);
  where it crosses the inverter XIDN/XIDP's threshold, about 5 us into the boost at ss_cold, 200 pF, kkd falls and
  XSR2 joins ibl to rl3, three load resistors (600 kohm) from IBR. R Cq falls by more than half (about 2.0 to 0.9
  Mohm with XSR2 and IBR's diode): what is left of the memory is gone long before the clock ends, and Cq still
  reaches ibl at the loop's crossing, so the late part keeps its class AB margin (with ibl tied to IB and q on o1r,
  class A, the boost loop at 500 pF kept 44.6 deg at ff_hot). The 1.8 Mohm before the cut takes less memory during
  the step than 1 Mohm did. A step can also arrive in the late part: in tester mode BOOST stays high while the
  tester steps TCODE, and leaving tester mode or a cleared loop can meet a code far from the last. There the late
  part's resistance sets how much of o1's swing reaches ibl while PW slews, and so how much the output PMOS sources;
  three resistors keep the full step up's overshoot at 5 mV and its settling at 9.6 us (ss_cold, 200 pF; settle,
  case 2; doc/failures.md, 99). In keep XDCR holds bstd at VNEG and XDSW cuts the source: no current. While the rail
  is bad (DIS high) XDDB holds bstd at VNEG too: with IB at VDD and BOOST high the delay's source and XDCR are both
  off, and bstd, left floating, leaked to 0.65 V at 125 C, where XIDP/XIDN took 1.4 uA into the drooping rail
  (doc/failures.md, 98). At a boost's operating point the buffer is in its late part; the phase-margin benches judge
  the early part too, with kkd held high (benches/pm.sp).
- At the end of a boost the tail falls 125-fold and o1a falls about 0.22 V (ss_cold); XM4 would mirror the charge
  that XM3 takes from o1a out of o1, and the keep loop would take some 100 us to undo what that does to PW. XCY
  (20 fF from o1a to BST) takes the charge as BST falls. o1a's fall grows with temperature (n kT/q ln 125) and
  BST's swing with the corner's supplies, so no one size cancels it at every corner: with 20 fF PW stays within
  1.5 mV of its keep level after a boost at ss_cold, and rises about 3 mV at tt and 7 to 8 mV at ff_hot, peaking
  50 to 70 us after it; the keep loop takes that back slowly (at ff_hot PW is still 4 mV high 168 us after the
  boost) (settle, 200 pF; open, below). 34 fF pushed the step
  up at ss_cold, 200 pF past 20 us (20.2 us, PW 2 mV low after the boost); 48 fF, with the class AB memory of the
  first cut, put o1a 0.28 V under its keep level and PW 8 mV low after the step down at ss_cold.

Offset (untrimmed PW error, 15 mV at every code, corner and mismatch sample): the pair and the mirror are 64 um2 a
device, the mirror long (w 8 l 8) so that its share stays under the pair's. The output units run at the mirror's
density in either state, so o1 rests near o1a and the systematic offset stays under 1 mV.
DIS (VNEG..VDD, from vneg_ok's BAD: high while the rail is bad) pulls o1 and o1a to VNEG and ibl to VDD (XMDIS3,
through an inverter), so the output stage is off whatever the code was (IB is held at VDD by the bias block at the
same time, which cuts the tail and the load): nothing flows into a drooping VNEG from this block.

Power at tt (the buffer alone with its bias unit, VDD 1.8 V, VNEG -1.0 V, a unity follower into 200 pF at 0 to
-0.62 V, operating point, run pwr_tt, 2026-12-24): keep 0.96 to 0.99 uA from VDD and 0.83 to 0.86 uA into VNEG,
2.55 to 2.64 uW; boost 8.77 to 9.18 uA and 8.65 to 9.06 uA, 24.4 to 25.6 uW (the class-A buffer before: 78 uW).
Railed at code 31 the code does not move and the buffer stays in keep (2.6 uW); toggling in range the code moves
at every decision, one clock of boost in each wait of sixteen: 2.6 + (25.0 - 2.6)/16, about 4.0 uW. Those figures
were taken before the late boost's delay was added and were not measured again; the delay adds no current in keep
(XDSW open, bstd at VNEG), and in boost its source's 42 nA flows only until bstd reaches VDD, while XSR2 carries
no DC current.

Measured on the extracted buffer in the whole core (`signoff sim signoff/cuewell.toml BENCH --corner C --at
cload=X`, the sense array, mirror, comparator, DAC and buffer extracted, the rest from ip/*.sp; commit 9cc84d2's
circuit, 2026-12-24, where a run names no other):
- settling (settle), run st2 (the late boost's tap at rl3, commit 800a395's circuit, 2026-12-24 22:08 to 22:32).
  Case 1, the loop's steps: BOOST high for the step's clock, then keep, each step judged to 168 us into keep.
  Case 2, tester mode: BOOST high throughout, each step judged 100 us on. Times are (down, up):

  | corner | 200 pF: case 1 | case 2 | PW's peak, 1 / 2 | 500 pF: case 1 | case 2 | PW's peak, 1 / 2 |
  |---|---|---|---|---|---|---|
  | ss_cold | 9.8, 15.7 us | 9.9, 9.6 us | 0.008 / 0.005 V | 9.4, 22.3 us | 9.4, 25.6 us | 0.023 / 0.023 V |
  | tt | 8.1, 14.6 us | 8.4, 17.0 us | 0.011 / 0.010 V | 15.5, 21.0 us | 7.7, 26.2 us | 0.028 / 0.034 V |
  | ff_hot | 22.1, 13.1 us | 7.1, 18.1 us | 0.016 / 0.018 V | 37.4, 38.5 us | 14.4, 26.6 us | 0.036 / 0.044 V |

  buffer_settling (ss_cold, 200 pF, the worst of both cases) 15.7 us against 20. At ff_hot XCY is too small for
  o1a's fall: PW rises 7 to 8 mV in the 50 to 70 us after each boost and is still a few mV high at the window's end,
  which sets ff_hot's times in case 1 (open: no row at ff_hot; one size of XCY cannot serve -40 and 125 C). PW's
  peak after the full step up stays at or under 0.044 V (aim 0.1 V at 500 pF).
- phase margin (pm, 50, 100, 200 and 500 pF, both codes; keep, boost late and boost early), run pm1 (the same
  circuit, 22:08 to 22:12): worst 62.0 deg (ss_cold, 50 pF, early boost; late 65.4); at ff_hot, 500 pF keep 65.8,
  late 66.2, early 64.0; every other point 69 deg or more; crossings 1.35 to 1.52 kHz in keep, 81 kHz (ff_hot,
  500 pF, late) to 1.05 MHz (ss_cold, 50 pF, early) in boost.
- the buffer alone (`signoff run signoff/buffer.toml`, run bt1, 22:05, SIGNOFF PASS): offset 0.62 (ss_cold) to
  1.60 mV (ff_hot, keep, code 31) against 3; phase margin at 500 pF 63.1 deg at worst (ff_hot) against 60.
- a domain's kick (kick, keep, code 15 and 31, 200 pF split half to VDD), runs kickG_C, 07:03: peak 49.8 to 50.0
  mV (half the 100 mV step, through the split load); back within 5 mV in 102.4 us (ss_cold), 116.8 us (tt), 135.9
  us (ff_hot) against 200.
- start-up and rail loss (sequence, 200 pF and the 50 and 500 pF of sequence_pw_loads): with the class AB chain
  ending on IB, PW rose to 0.344 V (200 pF) and 0.442 V (50 pF) after the start-ups at ss_cold (run seqG_ss_cold,
  07:23), against 0.3: Cq's current as o1 climbed after the release flowed back into IB through the chain
  (doc/failures.md, 96 and 97). The chain now ends on IBR, a diode of its own in the bias block: PW's highest
  0.202, 0.223 and 0.262 V at ss_cold (50, 200, 500 pF), 0.161, 0.187, 0.221 at tt and 0.103, 0.146, 0.174 at
  ff_hot (runs st1 and st2, 07:25 to 07:34); with XDDB as well, 0.202 V at ss_cold, 50 pF and 0.103, 0.146,
  0.173 V at ff_hot, the VNEG current while OK is low 0.81 uA at most (runs sqs and sqf, 08:09). tester (runs testerG_C, 07:20 to 07:25): met at every corner
  (ATEST error 0.13 to 0.18 mV, no flag mismatch).
- the untrimmed PW error (dacbuf, keep, all 32 codes, 30 mismatch samples), runs dacbufG_tt (07:04) and
  dacbufG_ss_cold (07:08): worst 6.52 mV at tt and 6.24 mV at ss_cold (sample 25 both; least 0.83 and 0.64 mV)
  against 15; ff_hot not run.

Layout (layout/buffer.tcl, doc/img/buffer.png; 313.8 x 120.5 um, 37,824 um2). Rows, bottom to top: the PMOS
row (gate contacts below, its gate channel under it), one wide m2 OUT bus, the NMOS row (gate contacts above), its
gate channel, a p+ tap row, the ten res_high_po bodies lying along x (RL0 to RL8, then Rz), and the MIM row on top.
The input pair has an n-well of its own tied to the tail; each pair device is four fingers of w 4 l 4 in one
orientation, D A B B A A B B A D (A = XM1, B = XM2: common centroid, dummies at the tail). The mirror load is two
fingers of w 4 l 8 a device, D A B B A D (dummies at VNEG). The VDD n-well holds D, the keep tail's sixteen series
units (each unit's source joined to the next one's drain by a short m2 link, all links on one shared track), the
IB diode, the eight boost tail units and their drain switch, the small switches, inverters and the replica unit,
the delay's drain switch, its three series source units (links on the same shared track) and its capacitor, the 5
keep and 50 boost output units, D; the NMOS row holds the mirror, the DIS switches, the inverters, the boost and Cq
switches, the delay's reset switch and inverter, the replica diode, then D, the 5 keep and 50 boost output units, D.
Every output unit reaches OUT with one short m1 line; the lines of both rows end on one m1 strip along the OUT bus
(the rows' pitches differ, so an NMOS drain's via may fall beside a PMOS drain's), and five 2 um m3 straps bring
OUT down from the six Miller units' joined bottom plate. The NMOS devices and the resistors (body VNEG) sit in one
p-well at VNEG (5 V p+ ring) inside a deep n-well tied to VDD. Rz lies next to the Miller units; its nz end rises
on stacked vias to the m4 bar that joins their top plates (the bar starts under the first unit). XCY sits left of
the Miller units, Cq right of them. Nets seen in more than one channel, or at a resistor's head or a capacitor's
plate, meet on m3 columns: BST, o1a, IB, DIS, BSTB, disb, bb, kk, bstd and kkd at the left; ibl, q, o1, VDD, g5b,
g6b, o1r and rl3 (the RL2-RL3 link, XSR2's tap) at the right, each only as long as the ys it joins. The PMOS row
(284 um) sets the cell's width.

### vneg_ok

Rail, bias and VDD detector with hysteresis, a release delay, and the p-well clamps. Ports VDD VSS VNEG PW
IBIAS OK BAD; IBIAS is the bias block's diode node. OK means the rail, the bias and VDD are all present.
- **Bias.** A copy of the bias block's unit, two units in series (XMBN, XMBN2: 62 nA), feeds one 5 V PMOS diode
  unit, mirrored to XMND, a VNEG diode at 31 nA (node gn). The first cut copied one unit (0.125 uA) into two
  diode units: the same diode voltage and the same copies, at twice the current from VDD. gn gates XMCS (80 times XMND, about 2.5 uA), in series with the detector stack XMDET over
  XMDET2. With no bias XMCS is off, the detector cannot pull X down, and X stays high: a missing or late IBIAS
  clamps PW, holds the buffer off and forces code 0, as a missing rail does.
- **Rail.** XMDET over XMDET2 (gates at VSS, bodies at VNEG) sink current once -VNEG passes their Vgs at the
  pull-up current; a long PMOS pull-up (gate at VSS) sets it, and while the rail is bad a second pull-up
  (XMPH through XMPS, now driven by XI) makes it stronger: hysteresis as before.
- **VDD.** XMVD (5 V PMOS w 0.42 l 20, gate at VSS) against XMVN, 62 nA from gn to VNEG (twice XMND; through
  XMVG, on only while XI is high, i.e. the rail and the bias are good, so that with the rail missing the sink
  does not charge the floating rail: 12 mV in 20 ms into 100 nF without it), tracking
  the buffer's 5 V PMOS, which have no headroom below that (a release at VDD 1.17 V on a 1 ms ramp lifted PW to
  +0.43 V: doc/failures.md). vdg and its inverter's output vdgb (XMVIP, XMVIN, 5 V) swing VNEG..VDD. The gate,
  vdgb at mid-swing on a 1 ms ramp of vneg_ok alone: 1.37 V up and 1.35 V down at ss -40 C, 1.28 and 1.26 V at
  tt, 25 C, 1.14 and 1.12 V at ff 125 C (the first cut's copy of IBIAS to VSS: 1.35, 1.27 and 1.14 V; scratch
  runs of 2026-12-24). With the rail kept and VDD at 0 V, vdg stays at VNEG: XMVH, its source a diode (XMVHD)
  above VNEG, sinks 4 fA at ss -40 C to 0.3 nA at ff 125 C, above the leakage into vdg there, and XMVIP, its gate
  at VNEG and its source at VDD = 0, holds vdgb at VSS, 1 V above VNEG.
- **VDD below its gate, the rail kept or not.** vdgb high turns XMRS on (5 V NMOS from XB to VNEG): the release
  delay starts again when VDD is back, and Y, Z and BAD follow at once: BAD high (the active clamp and the
  buffer's DIS), OK low, XMGD off. XMGU (5 V PMOS from VDD, gate vdg) takes GSU back from VNEG to VDD, and GSU
  then follows VDD down to about 0 V, so that XCG couples it up again on the next ramp. At VDD = 0, vdgb at VSS
  keeps XMRS on (Vgs = -VNEG). On a 10 us ramp down OK falls 4.1, 2.7 and 5.3 us after the ramp starts (tt,
  ss_cold, ff_hot: VDD 1.06, 1.18 and 0.93 V), in a droop to 1.0 V 8.0, 6.0 and 9.8 us after it starts; after
  200 us at 0 V, XB sits at VNEG and GSU within 6 uV of VSS (bench release, run rel_b, 2026-12-24 05:19). The
  first cut kept XB's charge on XCT with the rail good, and X stayed low: OK followed VDD on the next ramp, BAD
  and GSU stayed at VNEG, no clamp acted, and on the way down OK equalled VDD to 0 V (doc/failures.md, 76).
- **Release delay.** With X low and VDD good, XB climbs from VNEG on 31 nA into XCT (about 1 pF, to VNEG, so
  that XB follows the rail as it comes and its trip is XB - VNEG), and OK rises once XB passes XMI2N's threshold:
  12.6, 25.3 and 46.8 us after VDD is at full (ff_hot, tt, ss_cold), 13.9, 27.4 and 48.1 us after the rail is
  back, 13.6, 26.2 and 45.5 us after VDD is back at full from 200 us at 0 V with the rail kept, and 10.0, 23.3
  and 44.4 us after it is back at full from a droop to 1.0 V (18 us at ff_hot after it passes 1.2 V) (bench
  release, run rel_b, 2026-12-24 05:19; the bench's IBIAS follows VDD below 1.5 V); never within a 10 us VDD
  ramp. In the whole IP (sequence case 5, the rail kept, tester mode at code 31) OK rises 16.1, 25.0 and 36.8 us
  after VDD is back above 1.2 V from the droop and 15.6, 22.6 and 33.5 us from the cycle (ff_hot, tt, ss_cold,
  200 pF; run sq2, 2026-12-24 05:09 to 05:16); with the low-power buffer, 50 to 500 pF, 15.8 to 16.2, 24.4 to 24.9
  and 36.1 to 36.9 us from the droop and 15.4 to 15.6, 23.0 to 23.6 and 33.3 to 33.8 us from the cycle, OK never
  above VDD/2 from 3 us after VDD fell below 1.05 V until 14 us after it was back above 1.2 V (run sq4,
  `signoff sim signoff/cuewell.toml sequence --corner tt,ss_cold,ff_hot --at cload=5e-11,2e-10,5e-10`,
  2026-12-24 06:13 to 06:27). The first cut in the same bench: 48.3 us after VDD at
  ss_cold, and after the cycle OK was already high before VDD reached full (run rel_o). It falls
  when X rises: 17, 29 and 63 us after the rail starts to fall (10 us to 0 V) in the same runs, the time that
  the pull-ups take to lift X. XI's pull-up is starved from the bias copy (31 nA; with no bias XI stays low),
  XMI2's pull-up by two long 5 V PMOS with their gates at VNEG (about 0.5 uA), so that the delay puts little
  crowbar current into VNEG, and Y, Z and BAD are held by full-strength devices once OK is high. With XMI2
  starved on its pull-down and XMI3 on its pull-up from the bias copy (the first cut of this delay), every .dc
  point of the core took about twice as many Newton iterations (trip, tt, samples 1 and 2: 28,092 and 29,136
  iterations against 15,793 and 23,294; doc/failures.md, 69).
- **Clamps.** Active clamp XMCL (5 V NMOS, body at VNEG): PW to VSS while OK is low, gate BAD = VDD. Start-up
  clamp XMSU (nfet_01v8_lvt w 200 l 0.5 in the p-well PW itself): its gate GSU is coupled to VDD by XCG
  (60 x 60 um, about 7 pF, about 90 % of VDD), so it conducts from VDD about 0.5 V on, before any 5 V device can;
  PW peaks about 0.24 V at VDD about 0.5 V in a 10 us ramp into 500 pF at ss -40 C. After the release the clamps
  are off and PW is the buffer's: at ss_cold, 50 pF the low-power buffer's start from DIS lifts it to 0.305 V
  100 us after OK (limit 0.3; doc/failures.md, 90; signoff/pending); holding the clamps past OK did not mend
  it. XMGD pulls GSU to VNEG at the release, and GSU stays there until VDD falls below its gate, when XMGU takes
  it back to VDD. GSU never exceeds VDD: thin oxide safe. On the second ramp of a VDD cycle GSU peaks 1.76, 1.61
  and 1.91 V (tt, ss_cold, ff_hot), as on a first power-up (sequence case 5, run sq2, 2026-12-24 05:09 to 05:16;
  the same in run sq4).
- Static current, released (a scratch deck of the bias block, the comparator's schematic and vneg_ok in the
  release bench's circuit, an ammeter on each block's supplies, mean over 250 to 300 us, 2026-12-24): 223 nA from
  VDD and 162 nA into VNEG at tt, 0.56 uW; 194 and 134 nA at ss_cold (-40 C), 256 and 193 nA at ff_hot (125 C).
  In the whole IP railed at code 31 (ammeters on vneg_ok's pins in a scratch copy of the power bench, run pwb4,
  tt, 2026-12-24 06:12): 223 nA from VDD and 161 nA into VNEG, 0.56 uW.
  The branches at tt: the bias copy XMBN 63 nA (VDD to VSS), XMVN 73 nA, the pull-up chain into the detector
  47 nA and XMBG into XMND 43 nA (each VDD to VNEG). Before the copy was halved: 291 and 164 nA at tt, 0.69 uW.
  XMVN's sink runs to VNEG, across 2.8 V, so that the gate holds at VDD = 0. Half of it, under two PMOS in
  series, or a hold switched on by vdgb made every .dc point of the core dearer (doc/failures.md, 77). With the
  copy halved and the bias block's stack, the trip bench's deck at tt, 0.14 nA takes 18,634 Newton iterations
  against 19,880 before (ngspice's rusage, scratch reruns of runs trip_new2 and trip_base2, 2026-12-24 05:31); the
  pull-up chain sets the rail's trip and its hysteresis, and XMBG the detector's gate reference. VNEG current
  while OK is low after a weak rail's droop: 0.36, 0.56 and 0.80 uA (ss_cold, tt, ff_hot, 200 pF; run sq2).
Why all three: with the old detector alone the rail counted as good near -0.5 V at ff 125 C, and OK rose with
VDD from 0 V; the buffer was released with its input stage unable to work, and 250 pF of a 500 pF load coupled
the 10 us ramp into PW (+0.314 V). A stiff rail shows the depth the buffer needs: PW peaks 0.318 V at -0.45 V,
0.280 at -0.55 and 0.067 at -0.8 V during that ramp (ff_hot, 500 pF).

### bias

mirrors of the bench's IBIAS (1 uA from VDD, 10 Mohm across: about 1.12 uA reaches the diode).
Unit nfet_01v8 w 1 l 4 at 0.125 uA (long: low Vds sensitivity, sigma(dVt) ~2 mV); nine units in the
diode. IB_CMP: four devices of 0.42 unit (w 0.42 l 4) in series sink 13 nA from a PMOS diode (w 1 l 4), copied
1:4 (four units) and sourced into the comparator's NMOS diode: 62 nA at tt, 25 C, 49 to 73 nA over the three
corners at -40, 25 and 125 C, and 77 nA from VDD in the branch at tt (61 to 91 nA over the same), where the
first cut's 1:1 copy of one device sank 52 nA and took 130 nA (65 nA into the comparator, 51 to 76 nA) and two
units took 0.5 uA before that (a scratch deck of the bias block, the comparator's schematic and vneg_ok in the
release bench's circuit, an ammeter on each block's supplies, mean over 250 to 300 us, each corner's supplies
at the three temperatures, 2026-12-24). The copy keeps the units' l 4: the stack is one device of l 16 in effect
with the units' threshold and drift, where one of w 0.5 l 8, a sixteenth of a unit's W/L, gave 20 nA at -40 C
and 50 nA at 125 C against the units' 31 nA (short and long devices differ in threshold and its drift). A 1:8
copy from a stack of eight would save 8 nA more. The diode takes what the IBIAS pin gives (1.12 uA from VDD in
the benches, 2.0 uW at tt, which the power bench counts since its source hangs from VDD).
IB_BUF: one unit SINKS 0.125 uA from the buffer's PMOS diode in keep and in
boost alike (the buffer mirrors it up from VDD and switches its own boost groups, each at its keep group's
current density, so its diode's current need not change; the BOOST pin is not used here); while OK is low
the sink is opened and IB_BUF is pulled to VDD, so every PMOS source in the buffer is off and the buffer
draws nothing into VNEG.
IB_BR: the buffer's class AB reference (its port IBR, where its load chain ends): a 5 V PMOS diode of the
buffer's unit (XMPR, w 2 l 1 as the buffer's XMP0) on a second unit of 0.125 uA, switched by OK and pulled to
VDD while OK is low as IB_BUF is, so that it rests at IB_BUF's level. With the chain on IB_BUF itself, the buffer
left DIS in boost with IB_BUF at VDD; as o1 climbed from below VNEG, Cq drove 80 to 100 nA back into IB_BUF through
the chain against its 0.125 uA, IB_BUF stayed 50 to 65 mV above its level and the tail far under its 1 uA for
some 75 us, and PW rose to 0.44 V after the release (run st0, sequence, ss_cold, 50 pF, 2026-12-24;
doc/failures.md). On a diode of its own that current moves only ibl's reference (the class AB action it is meant
for), IB_BUF settles within about 5 us of OK, and the sequence bench's worst peak is 0.262 V (ss_cold, 500 pF,
IBIAS late or missing; runs st1 and st2, every corner and load). Cost: 0.125 uA more from VDD while OK is high,
5.84 against 5.61 uW railed at tt (power bench, runs st3 and stb). XMPR sits here and not in the
drawn buffer, away from XMP0: a mismatch dV between the two moves the boost output stage's standing current by
exp(dV/(n kT/q)) and puts dV/1.8 Mohm through the chain in keep (3 nA at 5 mV, against 0.125 uA).
All devices sit between VDD and VSS (<= 1.98 V): 1.8 V devices, and XMPR (5 V, as the buffer's unit). VNEG is not
used here.

### dac

5-bit string DAC, OUT = -20 mV x code (code 0 -> VSS, code 31 -> VREFN = -0.62 V).
String: 31 equal res_high_po segments from VSS (tap 0) to VREFN (tap 31), about 515 kohm in all, so
1.2 uA flows and the bench's 1 kohm reference source costs 1.2 mV at code 31 (budget 2 mV).
Tree: a binary tree of g5v0d10v5 NMOS in a VNEG p-well (deep n-well at VDD). Gates swing VNEG..VDD
from the lshifts: an on switch sees Vgs >= 1.6 V, an off switch Vgs <= VNEG - tap <= -0.33 V.
The output feeds only the buffer's PMOS gate, so no DC current flows through the tree and its
on-resistance costs no error; the switches are minimum size to keep their junction leakage
(into the tap impedance, at most 129 kohm) far below 1 mV at ff 125 C.
Level k is steered by bit Dk: DkB selects the even child, Dk the odd child.
Layout (layout/dac.tcl, doc/img/dac.png): the 31 units and a dummy at each end lie along x in one
orientation, stacked at a 2 um pitch into one array on the substrate inside a p+ ring at VSS; the
dummies' heads go to that ring (both ends at VSS: LVS drops them), so that units 1 and 31 see the same
neighbours as the middle ones. The string runs as a serpentine, even taps joining two left heads, odd
taps two right heads, so tap k lies at the height of its level-0 switch and reaches it on one straight
m2 line; the even taps' lines run over the gap between their two units, so every unit has exactly one
such line beside it. Units of one size and orientation, with equal heads and equal neighbours, leave the
taps' error to random mismatch and to the reference source (1.1 to 1.3 mV at code 31, from the 1 kohm).
The tree stands right of the string, one column a level, each switch at the height of the node it
selects, so every node is one straight m2 line from a pair's joined sources to the next column's drain;
gates reach two m3 buses a level. It sits in a p-well at VNEG (5 V p+ taps) in a deep n-well tied to
VDD, the highest rail. Cell 86.2 x 75.7 um (6,526 um2). Extracted, unloaded, VREFN through 1 kohm, the
largest tap error is 1.20 mV at tt, 1.10 at ss_cold and 1.31 at ff_hot (code 31 each time; `signoff run
signoff/dac.toml`, run dac_r1); the junction leakage into the taps at ff_hot, 125 C adds about 0.001 mV.

### lshift

down level shifter, 0/VDD logic in, complementary VNEG..VDD out, no static current.
Two g5v0d10v5 PMOS pull-ups driven by IN and its thin-oxide complement; a cross-coupled
g5v0d10v5 NMOS latch to VNEG in a VNEG p-well (deep n-well at VDD). The latch NMOS are long
so that a PMOS at |Vgs| = VDD (1.62 V at ss -40 C) overpowers a latch NMOS at Vgs = VDD - VNEG.

### tswitch

tester-mode pass gate from the p-well PW to the analog test pin ATEST.
One g5v0d10v5 NMOS in a VNEG p-well (deep n-well at VDD): closed with EN at VDD, open with EN at VNEG
(Vgs <= VNEG - PW = -0.33 V at code 31, ss). EN comes from an lshift in the core (VNEG..VDD).
Worst on-resistance: ss -40 C, VDD 1.62 V, PW = 0 V with the body at VNEG (0.95 V of back bias):
0.44 kohm (tt 0.38, ff 125 C 0.41; 0.21-0.28 kohm at PW = -0.62 V), hand run of the pass gate alone.

### bcomp

B's charge compensation: five metal caps, 1, 2, 4, 8 and 16 units of the kit's
sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield (0.7833 fF a unit at typical, with the card's corner factor),
from the level-shifted code bits D0..D4 (VNEG..VDD) to B. Each step of the code moves PW by -20 mV, which pulls B
down through the stacks' drain junctions by C_jB x 20 mV (about 2.3 mV on B at ss, 25 C). P2 restores B only over
milliseconds at 25 C, and P1 meanwhile returns twice that charge into A, so without the caps the loop turned one
code early while walking up (doc/attempts/loop_in_range.md, attempt 8). A step of the code by one moves the
bits' weighted sum by one unit, and 2.8 V x 0.78 fF = 2.2 fC lifts B by about the same charge. Sizing: a
scratch transient of the core at ss_cold, 25 C put the null at 0.87 to 0.92 fF a unit; one kit unit, 0.78 fF,
lies 10 to 15 percent under it, on the side where a step never pushes the loop on in its own direction
(attempt 9 showed what an over-cancelled kick does). The carry steps (7 to 8, 15 to 16) move all five bits and
cancel as well as single-bit steps, since the weights are binary. At 125 C P2 restores B within a wait, so the
caps change nothing there. Wire: 5 fF on each bit (about 50 um to the caps beside the mirror), 3 fF on B.
Each cap is its capacitance alone: the kit's subcircuit puts inner nodes on B through metal and via resistors
of 1 to 4 ohm, and B's matrix row then becomes near singular under gmin 1e-18 S (doc/failures.md, 56). The
card's mismatch term (1.8 percent of a unit) is left out: 0.04 fC on B, a fiftieth of a step's kick.

## Drawn core

layout/ holds one Magic Tcl script a drawn cell, from the kit's device generators (sky130::*_draw):
the mirror common-centroid (P1a P2 P1b in a row, MA over MB in each column, dummies at both ends), the
comparator's pair interdigitated with dummies, the sense array's singles and stacks interleaved in one
deep-n-well p-well with dummies and a guard ring, the DAC's 31 string units alike in one row with a dummy at
each end and its tree beside them in a VNEG p-well, and the buffer's input pair common-centroid (ABBA) with
dummies, its mirror load matched the same way, the output stage's 28 + 28 units, the Miller capacitor and the
load's RC ("dac" and "buffer" above). `make layout` writes the GDS into build/layout/; the
scripts read each device's nets and sizes from ip/*.sp. Each drawn cell has a configuration of kind analog
(signoff/CELL.toml: DRC, LVS and rows on the block alone), and signoff/cuewell.toml simulates its
capacitance-extracted netlist in the whole core.

| cell | block rows (benches) |
|---|---|
| mirror | ratio error I(A)/(2 I(B)) - 1 at 10 pA and 100 nA a unit, nominal at most 1 % and sigma at most 3 % over 30 samples (mirror_ratio) |
| comparator | offset at most 5 mV, hysteresis 1 to 10 mV, by slow ramps with EQ low and HEN high (comparator_trip) |
| sense_array | I(A)/I(B) of the drawn array against the netlist's own units, within 2 %, PW = 0 and -0.62 V, 25 C (sense_ratio) |
| dac | largest tap error abs(V(OUT) + 20 mV x code) over the 32 codes, unloaded, VREFN through 1 kohm, at most 2 mV (dac_taps) |
| buffer | offset of the drawn follower alone, and its phase margin at 500 pF (buffer_alone) |

## The search's logic: synchronisers, reset, flow and the logic bench

**Synchronisers.** HOLD comes from the microcontroller's domain and TMODE from a tester; neither has a phase
to CLK. Each reaches the loop's register through two flops (hold_sync, tmode_sync), as the flag does
(flag_sync) and vneg_ok's release does (ok_sync): 19 flops in all (4 x 2 synchroniser, 4 wait, 5 code, 1 eq, 1 boost).
A level that changes one clock before a decision is not yet seen by it, and a whole wait plus the two
synchroniser clocks follows every release of HOLD or TMODE. The tester's paths stay combinational and take
TMODE as it stands (code = TMODE ? TCODE : code_q, TFLAG = TMODE & flag, eq off in tester mode), so that a
tester needs no clock. tests/search_tb.sv checks both (hold_sync_two_flops, tmode_sync_two_flops and the
waits after the releases).

**Reset test** (bench reset, benches/reset.py and benches/reset_tb.sv). Icarus, four-state, from power-up
with every flop unknown and every input defined from time 0, in three power-up orders: reset and a bad rail
together, reset with the rail good, and an early release with the rail late (vneg_ok alone clears the loop).
Every output bit (code[4:0], tflag, eq) of each order is sampled with the clock stopped and around every
clock edge, after reset and after vneg_ok falls (with the clock running and stopped), and after an
asynchronous reset with no clock: 7014 samples, none unknown (signoff sim, tt, 2026-12-23 02:25; 2 s). The release
of rst_n or vneg_ok is asynchronous, and safe by design: for the two clocks of ok_sync every flop but the
synchronisers' first stages loads its own reset value.

**Flow** (bench flow, flow/run.sh, flow/config.mk, flow/constraint.sdc, flow/post_cts.tcl, flow/report.tcl,
flow/figures.py). The kit's stock OpenROAD flow on sky130hd, from scratch in build/flow, with CORNERS =
slow fast: slow is the kit's ss view at -40 C, 1.60 V (the IP's ss_cold at 1.62 V), fast its ff view at
100 C, 1.95 V (the hottest view, for ff_hot). The SDC sets CLK at 32.768 kHz, 5 % early and late derates on
cells and nets, and a 100 ns output budget. The inputs that have no phase to CLK (flag, HOLD, TMODE,
rst_n, vneg_ok) keep a 1 us bound and no hold or removal check. The tree is built with
SKIP_CTS_REPAIR_TIMING = 1. POST_CTS_TCL then reads the SDC again with the clock propagated and repairs
timing with a 0.1 ns hold margin. flow/report.tcl times the routed design on the flow's own RCX extraction at
both corners and estimates power at tt, slow and fast. The run of 2026-12-23 02:23 (signoff sim, tt) gave:
122 cells (18 flops, 18 repair buffers, 3 clock buffers), 0 violations after detailed routing and 0 antenna
nets, worst setup slack 897.75 ns (the 1 us bound on the asynchronous inputs, slow corner), worst hold
slack 0.111 ns (fast corner), and power 0.054 uW at tt (0.041 uW slow, 1.36 uW fast, nearly all leakage at
100 C). Activity for power: each data input toggles on one clock in ten, which bounds the search's rare
changes from above. The bench took 117 s wall and 148 s of CPU with 2 threads (an earlier run of the same
flow: 86 s and 109 s, on a less loaded machine). doc/img/search_flow.png is the routed block of a run of the same flow at 03:25 (signoff sim, bench flow; the same figures), written by
flow/snapshot.py (KLayout).

**Logic bench** (bench logic, benches/logic.py). The search runs as in the IP, through d_cosim
(build/search_cosim.so). It is closed around the Verilog-A model of the analog core, cuewell_model
(model/cuewell.va, build/cuewell.osdi), whose code bits set PW and whose flag answers the mirrored currents
there. Four transients: a tester-mode sweep with CLK stopped (code = TCODE and TFLAG = flag at all 32
codes; the model's balance is the first code with the flag high, hysteresis off); the loop from reset at a
test current of 0.3 nA, which puts the balance inside the range, then HOLD, then vneg_ok falling with CLK
running; the loop with no test current (to code 31 and held there); and one with 20 nA (the flag high at
every code, held at 0). Every decision (eq's rising edge) is checked against the flag that the synchroniser
took two clocks before it. The bench counts each failed check and names it. The run of 2026-12-23 02:25
(signoff sim, tt, the model's first defaults) made 196 checks with no failure. There the balance was code
28, and the loop toggled 27/28. The bench takes 3 s of CPU. The planted fault
tests/faults/logic_step_sign.patch (the step's sign swapped) gave 89 failed checks in a patched copy
(`signoff sim`, after `make all model` there); signoff's own faults check was not run on it.

## Sign-off

`signoff run signoff/cuewell.toml` (and the cells' configurations) is the project's sign-off; only a last
line SIGNOFF PASS is signed off. SIGNOFF OPEN means that every miss is listed in signoff/pending with its
reason.

## The model

model/cuewell.va (module `cuewell_model`, compiled by OpenVAF: `make model` writes build/cuewell.osdi, which
ngspice loads with pre_osdi) is the monitor, DAC and buffer as equations, for benches of the logic and for
records over temperature and samples that the transistors would make slow. Its ports are
`c0 c1 c2 c3 c4 pw flag tdie vdd vss`: the code bits, the buffered p-well, the comparator's flag, and the die
temperature in degrees Celsius as a voltage (so that a transient can ramp it). The parameter itest is the
bench's test current sunk from B, as benches/monitor.py's TEST_SOURCE.

### Equations

Currents are whole-array currents (78 singles at A, 30 stacks at B), PW = V(pw), drains at Vd, T in kelvin,
Vt = kT/q, T0 = 298.15 K. Each array (1: singles, 2: stacks) has two parts of the form A exp(B V):

    Isub = is exp(eas/k (1/T0 - 1/T)) exp(-g (sqrt(phi - PW) - sqrt(phi)) / Vt) exp((lam + lamb PW)(Vd - 1.2 V))
    Ij   = ij exp(eaj/k (1/T0 - 1/T)) exp(bj PW)

the first the subthreshold current with its body effect and its DIBL (whose slope moves with PW), the
second the junction part. The slopes g, phi, lam, lamb and bj move linearly with T, and the amplitudes
follow Arrhenius laws. The stack factor s (one single's subthreshold current over one stack's) and k (one
stack's junction current at B over one single's) follow from the two arrays.

- Mirror: P2 carries IB = Isub2 + Ij2 + itest, with B at V(vdd) - Vsg(IB) and Vsg = vtp + 2 np Vt
  ln(exp(sqrt(IB/isp)) - 1) (EKV, weak to strong inversion). B is found at a first guess, then once more at
  the B so found. P1 sources IP1 = rho IB + i0 into A, where i0 is the units' own junction current.
- Singles: their drains are at V(B), where A sits at the balance: IA = Isub1(Vd = V(B)) + Ij1.
- Comparator: V(A) - V(B) = ln(IP1/IA) / lamA, where lamA is the singles' DIBL slope (their junction part
  has none). This is how far A must rise above B before the singles take what P1 sources.
  flag = V(vdd) when that difference exceeds the offset vos; with hen = 1 (tester mode) the hysteresis hys
  holds the side the flag is on, in a transient. The flag follows with the time constant tcmp (1 us, not
  fitted).
- DAC: the 32 fitted taps, chosen by the code bits through a tree of smooth steering steps, level k by bit
  k, as the NMOS tree of ip/dac.sp does. The bits are read at V(vdd)/2 by a tanh 20 mV wide.
- Buffer: dV(pw)/dt = sr tanh(2 pi fu (tap + vosb - V(pw)) / sr). This is one pole at the unity-gain
  bandwidth fu for small steps, and the slew rate for large ones (srp rising, srn falling).

### What is fitted, from which simulation

model/fit.py simulates each block alone, as the sign-off gives it ($SIGNOFF_HEADER and $SIGNOFF_NETLIST:
the sense array, mirror, comparator, DAC and buffer extracted from their layouts, the other blocks from ip/), at the
corner's process and supply:

| parameters | simulation | fit |
|---|---|---|
| is, eas, g, phi, lam, lamb, ij, eaj, bj and their d* (each array) | sense_array: .dc of PW over the 32 codes' voltages, A and B held at VDD - 0.95, - 0.7 and - 0.45 V, at 25 and 125 C | least squares on ln I over the six sweeps; a soft prior (0.98 +- 0.1 eV) on eaj, which the data leave free where the junction part is small |
| rho, i0 (and their temperature laws) | mirror: .dc of the current sunk from B over decades, A held at V(B), 25 and 125 C | I(A) = rho I(B) + i0 on relative errors, over the currents that B carries at that corner and temperature |
| vtp, np, isp | the same sweep: V(B) | EKV diode, least squares on V(B) |
| vos | comparator: .dc of INP through INN = VDD - 0.6 V, hysteresis off | INP - INN where OUT crosses VDD/2 |
| hys | comparator: a triangle of +-20 mV in 0.5 ms each way, HEN high | the two crossings' difference |
| tap0..tap31 | dac through the five lshifts: .dc over the 32 codes, VREFN through 1 kohm | the taps as simulated |
| vosb | buffer fed by the bias block, follower into 200 pF: .dc of the input over 0..-0.62 V | mean of V(pw) - input |
| fu | the same, .ac at -0.31 V | closed-loop -3 dB frequency |
| srp, srn | the same, 0.62 V steps down and up | the largest dV/dt each way |

The sense arrays are fitted at 25 and 125 C together, and so is the mirror. The comparator, DAC and buffer are
fitted at the bench's temperature. The defaults in cuewell.va come from the fit at tt, 25 C; model/fit.py
writes them, and the line after "fit: begin" names the run.

Both parts of each array are fitted, not set by the card's junction law. The least-squares split puts part
of the subthreshold current's bend into the "junction" term. That term is then not the drawn junctions' current,
and k comes out away from the composition bench's 1.22 to 1.38 (0.25 to 0.71 at tt, 25 C). The sum is what the
model is for: within 1.8 % of the simulated array at every code, drain voltage and fit temperature, in the
runs below.

### The model bench

benches/model.py (bench `model`, every corner, 25 and 125 C) fits the model and compares trip codes. It takes
a .dc of the compiled model over the 32 codes, and the same .dc of the whole core in transistors (A free,
tester mode off, as benches/trip.sp). The trip code is the first code with the flag high, and 32 when none is.
On these cards neither balances inside 0..31, so trip_diff_codes (row model_trip_agreement) compares 32
with 32. To compare where the monitor decides, the same run sizes three test currents, so that the balance
falls in the lower, middle and upper third (codes 5, 15 and 26). The first estimate is benches/inrange.py's,
from a .dc of the core with A held at V(B) at codes t - 1 and t. It is then corrected once, from the same .dc
with that current: the test current lowers B, and with it the singles' drains, so the first estimate
puts the balance up to nine codes low at ff_hot, 125 C. The run then compares the model's trip code with the
core's at each current (in_range_diff_codes, row model_in_range, the largest of the three). The model gets
the current as the bench's source sinks it at the core's V(B), including the 1 pA a volt of its 1 Tohm. The
core's sweeps with a test current cover codes t - 3 to t + 3 around the target t, and all 32 codes again if
the flag does not rise from low inside that window. Each point goes to gmin stepping at once, as in
benches/trip.sp. Where gmin and source stepping fail, ngspice falls back to a transient operating point, which
the bench runs for 1 s in 1 ms steps. Its default of 10 us left A far from settled at ss_cold, 25 C, on false
points (doc/failures.md, 53). The bench checks every point anyway. A point with A below ground, or with B
more than 50 mV off the value the held sweep gives it, does not decide. The core's trip is then a range of
codes, from the last true low point to the first true high one, and the difference takes the range's worse
end (false_dc_points counts them).
model_pw_error judges the model's PW: its DAC taps plus the buffer's offset, against -20 mV x code. The row
runs at 125 C, where the runs are cheapest. With the DAC drawn, a string unit of another length can no longer
be planted in ip/dac.sp alone: layout/dac.tcl reads the units' sizes from it and LVS compares them
(signoff/dac.toml, whose planted fault shorts two taps by metal). The IP's planted fault for this row is the
level shifter's output ports exchanged in its subcircuit line (tests/faults/lshift_outputs_swapped.patch):
every code bit reaches the tree inverted, the model's taps, fitted from the DAC and the five level shifters,
follow, and model_pw_error reads 620.1 mV at tt, 125 C (`signoff sim ... model --corner tt --at temp=125` on a
patched copy, 2026-12-24 00:27). A first try exchanged bit 2's outputs in the core alone: the model's taps did
not move, model_pw_error stayed met and model_in_range failed instead (doc/failures.md, 72); rerunning that
row at its six points cost some 370 CPU s in CI, against about 100 for this one. The earlier fault, one
segment three units long, moved model_pw_error to 18.3 mV (runs of 2026-12-23 02:48 to 02:58 on the
schematic DAC).

Runs: `signoff sim signoff/cuewell.toml model --corner C --at temp=T`, 2026-12-23, runs ended 02:56 to 02:58, with
benches/model.py and the fit as in commit 69e8e38. CPU is the user time of the whole command; up to three runs
shared the machine with other work.

| corner, T | trip_diff_codes (model, core) | trip codes for targets 5, 15, 26: model / core | in_range_diff_codes | false .dc points | pw_err_max_mv | singles' / stacks' fit error | CPU |
|---|---|---|---|---|---|---|---|
| tt, 25 C | 0 (32, 32) | 5, 15, 26 / 5, 15, 26 | 0 | 0 | 1.24 | 1.3 % / 1.2 % | 57 s |
| tt, 125 C | 0 (32, 32) | 5, 15, 26 / 5, 15, 26 | 0 | 0 | 1.21 | 0.8 % / 0.9 % | 51 s |
| ss_cold, 25 C | 0 (32, 32) | 5, 15, 26 / 5, 15, 26 | 0 | 0 | 1.15 | 1.7 % / 1.2 % | 131 s |
| ss_cold, 125 C | 0 (32, 32) | 5, 15, 26 / 5, 15, 26 | 0 | 0 | 1.15 | 0.5 % / 1.1 % | 44 s |
| ff_hot, 25 C | 0 (32, 32) | 6, 16, 27 / 6, 16, 27 | 0 | 0 | 1.40 | 1.8 % / 1.0 % | 43 s |
| ff_hot, 125 C | 0 (32, 32) | 6, 16, 27 / 6, 16, 27 | 0 | 0 | 1.35 | 1.4 % / 0.5 % | 40 s |

At ff_hot both trip one code above the target: the one correction of the test current leaves the balance
there. ss_cold, 25 C takes two to three times the CPU of the others. Every .dc point of the core ends in gmin
stepping, and there five of them also fall back to the transient operating point. The model's own figures from
the fit are printed by the same runs: comparator offset -3.4 to -4.4 mV, hysteresis 4.3 to 6.6 mV, mirror
ratio 2.000, DAC step -19.96 mV, buffer offset under 0.15 mV, unity-gain bandwidth 270 to 420 kHz, and slew
0.14 to 0.15 V/us rising and 0.48 to 0.59 V/us falling.

### In a transient

A scratch deck, not a bench, put the search (build/search_cosim.so through d_cosim and bridges, as in
tests/cases/search_cosim.sp) around the compiled model, with the tt, 25 C defaults and the middle third's test
current (0.2714 nA, as the bench above gives it). From reset the loop walked up and toggled 14/15 from about
10 ms on, around the model's trip code 15. 20 ms took 1.4 CPU s (ngspice, 2026-12-23 02:59). The same deck with
tdie ramped from 15 to 35 C in 1 ms and back (code 15) dropped the flag at 25.35 C going up and raised it at
25.32 C coming down; with hen = 1 (the hysteresis on) at 25.42 and 25.25 C. The model's operating point and .dc solve the
buffer's linear law; the slew limit acts in a transient only (doc/failures.md, 52).

### What the model leaves out

- The sense nodes' capacitance and settling: A's integration over a wait, the auto-zero (EQ), and B's
  recovery after each step of PW (doc/failures.md, 45). The flag follows the currents at once, so the model's
  loop settles where the core's .dc balance is, not where the core's transient loop settles at ss, 25 C.
- Mismatch: the fit is nominal, one corner at a time. A distribution of trip codes needs a fit per sample, or
  the spread of rho and vos given to the model as parameters.
- Supply dependence other than B's (the fit is at the corner's VDD); VNEG, VREFN and IBIAS; the rail
  detector, the clamps and the tester switch; noise.
- The buffer's load: its slew and bandwidth are fitted into 200 pF.
- The DAC's taps and the buffer's offset have no temperature law: they are fitted at the bench's temperature
  (25 C in the defaults).
- Junction leakage of the comparator's auto-zero switch and of the mirror at A beyond i0 (femtoamperes to
  picoamperes against the singles' hundreds of picoamperes).
- The stack factor and k are read from the fitted split (above), not from the card's parts.
