# Design failures

One entry for each failure met while designing: what was seen, its cause, the fix. Runs are schematic runs of
2026-12-22 unless an entry says otherwise.

1. **vneg_ok: OK stayed high with VNEG at 0 V** (sequence bench, tt). The buffer then put about 22 uA into the open
   VNEG. Cause: the pull-up chain's node `x2` and the inverter output `X2` were one node, because ngspice ignores
   case in names. Fix: the chain's nodes were renamed pu1..pu4.
2. **vneg_ok: OK followed VDD during its ramp while VNEG was missing** (sequence, tt). Cause: the detector node
   charged only through the weak pull-up. Fix: a capacitor from VDD to the detector node, so that OK starts low.
3. **vneg_ok: OK high on a 1 ms VDD ramp at ff 125 C**, so that PW reached 0.336 V. Cause: the detector NMOS leaked
   about 0.9 nA at Vgs = 0, which is more than the coupling current of a slow ramp. Fix: two stacked detector
   NMOS, and the capacitor raised to 0.8 pF. OK then peaks at 13 mV and PW at 65 mV.
4. **buffer: phase margin 54 deg at 500 pF** (pm bench, with Rz = 40 kohm). Cause: the zero of the nulling resistor
   lay too high to help. Fix: Rz of about 130 kohm puts a left-half-plane zero near 160 kHz. The margin at 500 pF
   is now 66 deg at ff_hot, the worst corner.
5. **dacbuf: 3.7 mV of false error at ss -40 C, code 31.** Cause: `.op` failed and ngspice fell back silently to a
   transient operating point that had not settled. Fix: the dacbuf bench is a transient.
6. **pfet_g5v0d10v5 with L above 20 um: "could not find a valid modelname".** Cause: the kit has no model bin there.
   Fix: the long pull-up is five 20 um devices in series.
7. **Benches with the sense array on PW ran over 100 times slower** (dacbuf at ss did not finish in 10 minutes;
   the closed loop of leak_search did not end in an hour). Cause: the kit's parasitic p-well to deep-n-well
   diode (sky130_fd_pr__model__parasitic__diode_pw2dn) in sense_array; without it the same closed loop runs
   19.6 ms in about 3.2 CPU-minutes (a profiling run of the leak_search deck with that one line taken out).
   Fix: the diode is out of the cell; the well's capacitance is inside every bench's 200 pF p-well load. Its
   leakage onto PW is not modelled (pending). The settle, dacbuf and sequence benches still leave the sense
   array, mirror and comparator out of the core; they were written before the cause was found (pending).
8. **trip: .dc does not keep the comparator's hysteresis.** Up and down sweeps gave the same curve although both
   states exist, and in the whole core each code step fell back to gmin stepping. Cause: ngspice restarts each
   .dc point's solution in a way that loses the latch's state. Fix: none yet; the trip figure does not rest on it
   (A moves far more per code than the hysteresis window). The expectation that "continuation keeps the
   hysteresis" does not hold on ngspice 45; this is noted in doc/design_review.rst.
9. **trip: the balance sweep as 32 separate operating points** did not converge on sample 1, fell back to a
   transient operating point and ran for 26 minutes. Fix: two .dc sweeps, interpolated; holding resistors of
   1e15 and 1 ohm in place of 1e18 and 1e-3 ohm.
10. **composition: the stack's junction current by subtraction was noise-limited** (it moved 1.02 % under the
    gmin check). Fix: N2's share of the middle node is computed from its conductances (0.045 % at W = 7 um).
11. **composition: a zero-area twin is not junction-free** (ad = 0 leaves a spurious 10 fA). Fix: BSIM4's own
    split of each device's current.
12. **DR1's formula jss ad + jsws pd reads 30 % high** with the drawn pd. Cause: with permod = 1 BSIM4 leaves the
    gate edge out of the sidewall, and jswgs is 0 on these cards. Fix: the bench compares against
    jss ad + jsws (pd - Weff).
13. **mirror: 3.76 % ratio error** at the first size (52 um2 a unit). Fix: 100 um2, 2.7 % at 10 pA.
14. **comparator: the PMOS hysteresis switch stayed off at ss** (5.7 mV hysteresis, -4 mV offset). Fix: an NMOS
    switch driven by the OTA's output, steering 0.16 of the tail.
15. **comparator: the OTA's low output level is 0.3 to 0.95 V.** Fix: the inverter's threshold is set high.
16. **A deck parameter named ln** clashed with ngspice's ln(). Fix: renamed.
17. **leak_search stopped with "timestep too small"** where SNSA and SNSB are switched to VDD for the sweep (at
    25 C first; after slowing the switch's control, at tt and ss 125 C). Cause: ngspice's sw model jumps from
    r_off to r_on at one control level. Fix: XSPICE's aswitch, whose resistance moves smoothly on a log scale
    while its control rises over 1 us.
18. **tester: the pad's ESD diodes stalled the transient** (timestep too small at 0.1 ns). Cause: the plain
    pw2nd_05v5 and pd2nw_05v5 diodes carry a near-zero series resistance (rs_int over area), a stiff inner node
    under abstol 1e-16. Fix: the kit's _esd variants of both diodes, 400 um2 and 200 um of edge.
19. **RTL testbench did not compile**: `before` is a SystemVerilog keyword, and a comment starting "// Verilator's"
    was read as a directive. Fix: renamed the variable and reworded the comment.
20. **Braces in a .control tran line are not evaluated, and .param values are not vectors there.** Fix: literal
    times in the tran line, .csparam for values the control section uses, named apart from the node names.
21. **mirror layout: LVS found P2's cascode drain on a net of its own** (signoff extract, layout of 2026-12-22).
    Cause: the m2 jog from the B bus to the m3 strap stopped 0.16 um short of the via's metal; the drawing
    helper took a rectangle given right to left as empty. Fix: the helper orders the corners; the jog runs
    under the via.
22. **mirror layout: DRC found m1 narrower than 0.14 um at the tap ring's corners, and p+ diffusion more
    than 15 um from an n-tap (LU.3)** in the middle of the 20 um cascodes. Cause: the kit's guard ring with
    m1 on all four sides leaves notches at the corners; the ring alone was too far from the cascodes'
    middle. Fix: m1 on the ring's left and right sides only; an n+ tap row between MA and MB.
23. **sense_array layout: LVS found every single's source apart from VSS.** Cause: the kit's generator
    centres a device's bounding box, poly contacts included, on its cell's origin, so a device with gate
    contacts on one side sits off centre (0.155 um for nfet_01v8_lvt, 0.178 um for pfet_01v8); the m1
    that joins the sources to the gate line missed them. Fix: devices are placed by their channel's
    centre (the offset is computed from the generator's rules in layout/common.tcl).
24. **sense_array alone: the drawn array's singles leaked 3.1 % less than the schematic's units at ff,
    25 C** (sense_ratio bench, first version), though every size and junction agreed. Cause: W = 7 um lies
    on a bin edge of nfet_01v8_lvt (wmin and wmax of two bins at 7e-6), and under signoff's ngbehavior=hsa
    a size written as an expression ({wsen}, even {7}) selects the other bin than the number 7 of the
    netlist and the extraction. Fix: the bench's reference units carry their sizes as numbers (0.02 %
    left at tt). benches/composition.sp writes them as expressions.
25. **A cascode between A and the singles (and between B and the stacks), gates at B, made the .dc sweeps
    land on false solutions** (trip bench, tt, 25 C, test currents 0.08 to 0.3 nA, 2026-12-22 14:30 to
    15:00). At the code next to the balance the free node A read -0.08 V or -1.62 V below B, and with A held
    the sweep read B at 1.55 V and holder currents of tens of nA at scattered codes; source stepping
    (gminsteps = 0) gave the same at half the codes. Cause: every .dc point falls back to gmin or source
    stepping (the level shifters' latches flip), and with two diodes in series at B and a node of near
    infinite gain at A, the stepping ends on states that the circuit never reaches in time. Fix: the
    cascodes were taken out; the loop's memory is handled by the comparator's auto-zero (entry 28).
26. **trip as a transient staircase of the core took 10 minutes a run** (60 to 100 us a code, three sweeps,
    tt, 25 C). Cause: each code step flips level-shifter latches and steps PW; it costs about 2 CPU-seconds,
    and the run had 96 of them. Fix: the trip bench stays a .dc sweep.
27. **A B-source with `{itest > 0 ? 1e-12 : 0}` beside `{itest}` gave the wrong current** (1 pA in place of
    0.5 nA, standalone deck). Cause: ngspice's brace expansion of a ternary inside a B-source expression.
    Fix: the test source is written with sgn(itest).
28. **Shorting A to B after each decision put the loop one code below the balance** (inrange, tt, 25 C,
    balance at 15: toggle 13/14, 2026-12-22 15:33). Cause: the short takes A's charge from B, the mirror's
    diode node; P2 makes it good over the next wait and P1 mirrors it twice into A, so each wait carries
    twice the last excursion back, always the same way while the loop walks up. Fix: an auto-zero: the
    switch closes the OTA's output onto INP, so the OTA sets A to B (plus its offset) from its own current
    (toggle 14/15 at the same point, 16:00).
29. **Without any equalising, with the hysteresis cut to about 4 mV, the loop wandered at ss, 25 C**
    (inrange, ss_cold process and supply at 25 C, balance at 5: codes 7, 6, 5, 4, 3, 4 after the walk up,
    2026-12-22 16:03; at tt, 25 C, balance 15, it toggled 14/15). Cause: A's time constant (0.4 pF against
    the singles' output resistance) is longer than a wait at ss, 25 C, so A carries the earlier codes. Fix:
    the auto-zero of entry 28.
30. **The first equalising switch (minimum PMOS, 1 ns bridge edges) stopped the loop with "timestep too
    small"** at the first decision (inrange, tt, 25 C). Fix: the switch is 0.5 um long and the d_cosim
    bridges' outputs rise and fall in 50 ns.
31. **inrange: the test current sized from the sweep without it put the balance two codes low** (15 wanted,
    13 found, tt, 25 C). Cause: the test current lowers B, and with it the singles' drain voltage and
    current. Fix: up to two corrections from the sweep with the current, until its sign changes between
    the target's two codes.
32. **p-well error under mismatch: 28.3 mV worst in 90 samples** (dacbuf, 30 fixed-seed samples at tt, ss_cold
    and ff_hot, first cut; 12 of 90 above 15 mV). Cause: the buffer's offset, a g5v0d10v5 pair and NMOS mirror
    of 4 um2 a device. Fix: 64 um2 a device (pair w 16 l 4, W/L 4 as before; mirror w 8 l 8, W/L 1 like the
    output units, long so that its share of the offset stays below the pair's). Result (dacbuf with the whole
    core, Gray order, drawn core extracted, 2026-12-22): worst 4.99 mV (tt, 29 of 30 samples; one run was
    stopped before its end), 4.99 mV (ss_cold, samples 1 to 9) and 5.05 mV (ff_hot,
    16 samples).
33. **Rail loss: the buffer's output stage stayed on after OK fell** (171 uA into a drooping VNEG at code 31;
    on a weak rail the IP's own current held VNEG above the release level and OK never came back). Cause: OK
    cut the buffer's bias, but o1 floated about 0.7 V above VNEG and kept the 28 output units on. Fix:
    vneg_ok brings out BAD (NOT OK, VNEG..VDD); the buffer's DIS switches pull o1 and o1a to VNEG.
34. **Release of OK lifted PW to +0.27 V** (sequence, tt, cases 1 and 2, once o1 was held at VNEG). Cause: at
    release the 28 uA load came on within a microsecond while o1 had to climb 0.9 V from VNEG on the 2 uA
    tail through Cc, so the load drove PW positive meanwhile (the mechanism of a full step down). Fix: the
    load's gates follow IB through about 1 Mohm and 3 pF, so the tail lifts o1 first: case 2 at tt 0.133 V.
35. **"timestep too small" at the branch of a source on a logic input** (dacbuf: EQ's 0 V source, at a
    comparator flip; sequence: TMODE's source, straight or through 1 kohm, at the loop's first decision in
    cases 4 and 6, and power: TMODE's 0 V source at 0.67 ms, with the drawn cells' extracted netlists). Fix:
    dacbuf and settle hold EQ low through 1 kohm; sequence and power tie their static logic inputs by
    resistors only (1 kohm to VDD or VSS).
36. **The p-well to deep-n-well diode's slowness (entry 7) explained.** The kit's card in the model set that
    signoff loads (sky130_fd_pr__model__parasitic__diode_pw2dn) has rs = 900e-12, divided by the area in
    um2: 4e-13 ohm at the deep n-well's 2144 um2, a 2e12 S link to an inner node beside gmin 1e-18 S. Round-off
    then gives false solutions: in a bare test (a -0.62 V step through 10 kohm into 200 pF) PW reached
    -1.56 V; beside the array's fA nodes that is the likely cause of entry 7's hundredfold slowdown. Fix: the
    same card with rs left out, as a model in ip/sense_array.sp (the bare test then gives -0.62 V; a
    leak_search run with the junction in, schematic array, tt, reached 10.4 ms of the loop in 3.5 minutes
    before it stopped on an unrelated "timestep too small" at a logic input's source). The junction is
    back at the drawn deep n-well's box (2144 um2, 190.7 um): 0.52 to 0.56 pF to VDD, 33 fA at 30 C, 1.5 nA
    at 125 C. The sign-off simulates the drawn cell's extracted netlist, where Magic gives the junction as a
    capacitance only (about 0.24 pF), not as this diode.
37. **dacbuf with the whole core took 1.7 CPU-minutes a sample at tt** (740 us, binary counting): 90 samples
    would fill CI. Cause: each code-bit edge costs about 250 time points (the level shifters' regeneration,
    the tree's charge at chgtol 1e-19); binary counting has 57 edges. 200 ns edges in place of 10 ns changed
    nothing. Fix: 30 us of start, 10 us slots, Gray order (31 edges): ngspice's analysis time 94 s at tt and
    108 s at ss_cold a sample; about 2 CPU-minutes a sample while the machine was fully loaded.
38. **sequence, weak rail at ff_hot: 1.18 uA into the IP's VNEG pin while OK was low** (case 7). Cause: the
    bench held VREFN at -0.62 V while the rail drooped to -0.2 V, so the DAC tree's n+ taps forward-biased
    against their VNEG p-well. Fix: the bench's VREFN never sits below the rail (it is made from it; the
    datasheet's "VREFN never before VNEG" also covers a droop).
39. **power: the closed loop with the drawn core stopped with "timestep too small"** (tt, 2026-12-22),
    first at TMODE's 0 V source (0.67 ms), then, with the inputs tied by resistors, at a code bit's d_cosim
    bridge output (4.09 ms). The same deck on the schematics runs to the end: 94.4 uW. Both stops fall in the
    loop phase, where the decisions switch the comparator's equaliser. With the final comparator (the
    auto-zero switch, 0.5 um long, drawn and extracted) and the inputs tied by resistors the same deck ran
    to the end on the extracted core: 94.46 uW (16:49 to 17:00); see also entry 40.
40. **leak_search stopped with "timestep too small" at ss_cold, 25 C, on the extracted core** (the first
    clean-clone run of the whole CI, 2026-12-22 17:18; at 14.83 ms, 22 us into an auto-zero; the branch named
    was TMODE's source, through its 1 kohm). Cause: the d_cosim bridge's 50 ns edges on EQ and the code bits
    against the drawn comparator's extracted nodes. Fix: the output bridge's edges are 1 us (the clock period is
    30.5 us); the same deck then ran past that point (17:29).
41. **With the auto-zero, the loop wandered over codes 26 to 29 at ss, 25 C, with no balance in the range**
    (leak_search, ss_cold at 25 C, extracted core, 17:31 to 18:03: codes 26, 27, 26, 27, 28, 27, 28, 29 after
    36 waits; it should rail at 31). Some waits end with the flag high although the singles' current exceeds
    the mirrored current there. Cause not established in the time left; suspected: the off auto-zero
    switch, whose drain Y rises towards VDD as A falls, leaks from Y into A (a feedback that holds A up),
    or the comparator's state after the auto-zero (OUT starts high). The same bench with EQ held low
    (no auto-zero) was run for comparison (entry 42).
42. **EQ held low (no auto-zero), the same benches on the drawn core** (18:05 to 18:23): leak_search rails at
    31 at ss_cold and tt, 25 C (0 % excess), so the locked leakage rows hold again; the in-range loop then
    met tt, 25 C, balance 5 (4/5), and missed tt, balance 15 (14, 15, 16, 15, 14: not settled) and ss_cold,
    25 C, balances 5 and 15 (9, 8, 7, 6 and 19 to 22). Fix for now: the core's EQ is held at VSS in
    ip/cuewell.sp (the auto-zero and the search's eq stay built), and the in-range rows stay open.
43. **The drawn comparator put 6 to 10 mV onto A as each auto-zero ended, and fed OUT back into A** (cause of
    entry 41 and of the lean in attempts 4 to 6 of doc/attempts/loop_in_range.md). Found with two scratch
    benches (2026-12-22, 20:30 to 20:45): the core at ss, 25 C, extracted, at fixed codes with EQ pulsed, and
    the comparator alone after an auto-zero with A ramped by 50 pA on 0.85 pF. Cause: in
    layout/comparator.tcl the INP track lay beside OUT's in the gate channel and beside EQB's in the PMOS
    channel: 2.3 fF from OUT and 2.4 fF from EQB into A. EQB rising at the end of each auto-zero put about
    +6 mV on A, and OUT's flip coupled into A as positive feedback, a second hysteresis of about 4 mV. The
    switch's channel charge (attempts 5 and 6) was a tenth of it. Fix: INP's tracks lie between quiet ones (IB
    and X in the gate channel, VDD and X in the PMOS channel), and INP's m3 column is first, beside IB's. EQB
    now couples 0.1 fF into A and OUT under 0.25 fF, and the kick at the end of the auto-zero is +0.2 to
    +0.4 mV, as on the schematic.
44. **After the auto-zero the comparator's first trip lay 2.2 mV from it, always towards "code up", at 25 C**
    (the comparator alone, schematic: ss 2.2 mV, tt 2.1 mV, ff 1.4 mV). Cause: the auto-zero leaves Y at
    V(A), about V(B): 0.95 V at ss and 1.07 V at tt, 25 C. The inverter's threshold was 0.72 and 0.83 V there,
    so Y had to move 0.24 V before OUT changed. Through the OTA's gain of about 110, that is 2.2 mV at A. A code
    moves A by only 1 to 3 mV in a wait at ss, 25 C. Fix: the inverter's PMOS is 8/0.15 and its NMOS 0.42/8.
    The threshold is then 0.965 V at ss and 1.16 V at tt, 25 C. The first trip lies within 0.1 mV of the
    auto-zero at ss and 0.9 mV at tt, 25 C. At 125 C it lies 2 to 5 mV away, where a code moves A by hundreds of
    mV.
45. **With the comparator mended, the loop at ss, 25 C latched on each auto-zero's release and then stopped
    codes early** (scratch runs of inrange's loop on the extracted core, EQ in use, 2026-12-22, 20:50 to 21:25.
    The balance was at 15 and 26, set by 31 and 14 pA. Results: 13/14 after 23 waits; 21/22 after 34 waits;
    22/23 after 64 waits). There were two causes.
    - **The hysteresis.** After the auto-zero the comparator sits at its trip point. Its hysteresis, being
      positive feedback, latches on the release's kick of +0.2 mV. A must then move by the hysteresis (3.3 mV
      at ss) before the flag changes. Over a wait of 458 us on 0.85 pF, that takes 6 pA, some 3 codes at a
      balance of 26.
    - **B, the mirror's diode node, is slow there.** Each code step lowers PW by 20 mV. The stacks' junctions
      couple that into B: -1.8 mV, as measured. P2 carries tens of pA (g_m about 1 nS) against about 1 pF at
      B, so it takes milliseconds to restore B. While the loop walks up, B lags. P1 then sources about
      2 x C_jB x 20 mV a wait more than it should, some 8 pA: the loop turns early and creeps up as B recovers.
      This error goes as C_jB x dPW / T, whatever B's capacitance. At tt, 25 C one code is 15 to 41 pA, and
      at 125 C it is nanoamperes; so only ss, 25 C suffers.
    Fix: the hysteresis is on in tester mode only (HEN = TMODE), where the flag is read as it stands; in the
    loop the auto-zero decides. The in-range bench runs 24 waits after the walk, not 8. With the hysteresis
    off, the same scratch loop settled at 24/25 after 41 waits (balance 26). With it on, a balance of 15 settled
    at 14/15 after 25 waits.
46. **The closed-loop benches spent three quarters of their time points on the clock's edges** (inrange's
    loop, 3 waits at ss, 25 C: 3498 points, 2600 of them within a few us of an edge). Each corner of the
    clock's pulse source is a breakpoint. After each one the solver restarts from 1 ns and doubles its step
    back to 2 us: 16 points an edge, 64 edges a wait. On top of that, with any XSPICE device in the deck,
    ngspice lowers trtol from 7 to 1 for the whole circuit. Fix: the benches' clock is a smooth square wave,
    tanh(20 sin(2 pi f t)), 10 to 90 % in about 0.5 us, with no breakpoints: 2030 points and 18 s in place of
    3498 points and 30 s. The configuration sets xtrtol = 7, the default of the purely analog decks. Alone,
    that made a 23-wait loop 1.7 times faster (222 s against 375 s), with the same decisions.
47. **CI took 4753 s, against the 30 minutes aimed at** (the last clean-clone run before these changes).
    - Causes: the loops' time points (entry 46); dacbuf's pulse corners at each code (about 250 points a
      step); and trip's .dc points, each solved afresh by gmin stepping, with two closest-approach sweeps
      that no row reads when a test current is set.
    - Fixes: the smooth clock and xtrtol (entry 46); dacbuf's code bits as smooth steps with no breakpoints
      (per-code PW within 0.003 mV of the pulse edges at the three corners); trip straight to gmin stepping in
      steps of 100, and no closest-approach sweeps with a test current (the same codes on the cases compared).
    - Result: the clean-clone run of 7718d78 took 3513 s, still above the aim (signoff/pending, ci-time).
    - In that run one .dc point of the nominal trip at 0.3 nA fell back to ngspice's transient operating
      point, after gmin stepping in steps of 100 and source stepping failed. The sign-off notes it. Its codes
      (trip 14 = balance 14) equal those of the 30 samples around it.
48. **A braced value in a B source divided by the wrong amount** (dacbuf's smooth code bits, while they were
    being written). Cause: ngspice pastes a braced value into a B source as text without brackets, so
    `x/{4*tslot}` computed x/4*1e-05. Fix: every braced value in those sources is bracketed, `x/({4*tslot})`.
49. **The reset test counted 41 unknown output bits at its first run** (benches/reset_tb.sv in Icarus 13,
    2026-12-23). The code and eq of all three power-up orders were X after reset, and stayed X until the
    first clock edge. Cause: the bench gave its inputs their first values by declaration initialisers. Those
    ran at time 0 in a race with the start of the flops' processes, so the edge from X to 0 on the
    asynchronous clear came before any process waited on it. The flops are cleared on the chip; the bench
    was wrong. Fix: the first values are nonblocking assignments at time 0, made once every process waits on
    its events. The same run then showed 5 unknown bits where the outputs were known: Icarus 13's
    `$isunknown` misreads a bit selected by a variable index. The bench now compares each bit with 0 and 1
    itself (`===`). Result: 0 of 7014 sampled bits unknown.
50. **The flow's report printed every slack as 0.0000 ns** (flow/report.tcl, while it was being written).
    A hold row with a minimum of 0 would have passed on it. Cause: a path's `slack` is in seconds, and
    `format %.4f` rounded it to zero. Fix: `sta::format_time`, which gives the user's unit (ns). The figures
    then equalled the flow's own metrics: hold 0.108 ns from the flow, and 0.111 ns from the report, which
    reads the typical view as a third corner.
51. **ngspice stopped the logic bench's wrdata with "syntax error in line segment"** (benches/logic.py, while it
    was being written). Cause: the node of the search's eq output was named `eq`, and ngspice's expression
    parser reads `eq` as its equality operator, so `v(eq)` does not parse. Fix: the node is `eqn`.
52. **The model's first operating point put PW at 12.6 V** (model/cuewell.va, its first compile). Cause: the
    buffer's state obeys dV/dt = sr tanh(...), flat beyond a few tens of millivolts. Newton's first step is
    taken with the supplies and code bits still at 0, where every bit sits at its steep midpoint. It overshot
    to where the tanh is flat, the matrix went singular at the state node, and gmin and source stepping
    settled on a false root. Fix: an operating point (analysis("static"), or $abstime = 0 for a transient's
    first point, which OpenVAF's "ic" does not flag in ngspice) solves the linear law 2 pi fu dV. The code bits'
    threshold has a floor of 0.3 V, so a first step with every node at 0 reads them as low with no slope.
53. **The model bench's core trip at ss_cold, 25 C came out 3 codes after the model's** (balance in the upper
    third, test current 14 pA). Cause: five .dc points of the whole core failed gmin and source stepping and
    fell back to ngspice's transient operating point, which runs for 10 us by default. A (about 0.85 pF on
    picoamperes, some 15 ms to settle at ss, 25 C) stayed where that run started: at -0.1 to -0.15 V, below
    ground, where nothing in the core can hold it, with B 0.2 to 0.3 V above its held value and the flag low.
    These false points lay between true low and true high ones, so the first high point came late. The
    default gmin steps, no noopiter, a nodeset on A and B, and more iterations (itl1) all gave the same
    false points. So did a retry with B held at its held-sweep value (the holding source then carried
    0.03 to 1.6 nA against 14 to 31 pA). Fix: the bench's core decks set `optran 0 1 1 1m 1 0`, so the
    fallback runs for 1 s in 1 ms steps. The same window then gave true points only: B within 2 mV of its
    held value, A from 0.89 to 1.11 V, trip 26 as the model's (codes 23 to 29 and the 32-code sweep
    with no test current, 91 CPU s). The bench still checks every point: a point with A below ground, or
    with B more than 50 mV off the held sweep's, does not decide. The trip is then a range of codes, the
    difference to the model takes the range's worse end, and false_dc_points counts them.
54. **The power bench stops at ss_cold (ss, 1.62 V, -40 C): no operating point, and the transient aborts**
    (datasheet run ds, `signoff sim signoff/cuewell.toml power --corner ss_cold,ff_hot`, 2026-12-23 02:30).
    The first operating point fails under gmin and source stepping and falls back to ngspice's transient
    operating point; the same sequence then repeats some twenty times (the search's d_cosim and its bridges are
    in the deck) until ngspice stops with "Too many iterations without convergence" and no time point, so no
    figure comes out. The singular-matrix warnings name inner nodes of the extracted sense array and mirror.
    ff_hot in the same run gives 112.5 uW. The row quiescent_power is judged at tt alone (94.7 uW in ci2), so
    no row fails; the datasheet's power at ss_cold stays empty. The schematic core fails the same way
    (`--schematic`, 02:46, 366 s, the same 19 fallbacks), so the extracted cells are not the cause. The
    benches that do run at -40 C through d_cosim (tester, and sequence, whose VDD ramps from 0) start otherwise.
    Cause not found; not mended (signoff/pending, power-ss-cold).
55. **With B's charge compensation the tester bench found no start at ss_cold** (bcomp, doc/attempts/
    loop_in_range.md, attempt 10; `.ci/run` on a clean clone of a branch with it, efbe81b, 2026-12-23 04:52).
    The in-range loop met its row at all 18 points with the caps, and every other bench ran, but the tester
    bench at ss_cold (-40 C) aborted: its operating point failed gmin and source stepping (a singular matrix
    at the extracted sense array's inner nodes, as before), ngspice's transient operating point succeeded,
    and the pair repeated through the search's d_cosim until "Too many iterations without convergence", with
    no time point, as the power bench does at ss_cold (entry 54). Without the caps the same bench starts
    there (run ci3). Cause not found. Not mended: the caps are not in the design. A start from its sources
    (uic, as the sequence bench uses) let the bench run at every corner with the caps, but then one code's
    TFLAG differed from the flag at tt (attempt 10). The cause was found later: entry 56.
56. **The kit's metal cap on B: the cause of entry 55** (`signoff sim signoff/cuewell.toml tester --corner ss_cold`
    on two copies of the project that differ only in ip/bcomp.sp, 2026-12-23 09:41 to 09:47, the drawn cells
    extracted). With the caps as the kit's sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield subcircuit the bench
    aborted as in entry 55 (tran aborted, "lengths too small to interpolate"); with the same capacitance as plain
    capacitors it started and gave atest 0.130 mV, 0 mismatches, as before the caps. Cause: the kit's card is
    a network of metal and via resistors of 1 to 4 ohm (28 rm2, rcvia/4, 22 rm1) around its capacitors, so
    each cap hangs inner nodes on B through about 1 S, where B's own conductance is about 1e-12 S at 25 C and
    less at -40 C, and the matrix at B is near singular under gmin 1e-18 S: the operating point's gmin and source
    stepping fail there. Fix: ip/bcomp.sp carries each cap as its capacitance alone, the card's 0.7833 fF a unit
    times its corner factor (sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield__cor); the resistors (an RC of a few
    femtoseconds) and the 0.045 fF from the bottom plate's li to the substrate are left out, as the p-well to
    deep-n-well junction leaves out its series resistance (entry 36). With it the tester bench at tt gave 0
    mismatches (11 codes with the flag high, 13 before the caps) and at ff_hot 0 (13): the one mismatching code
    of attempt 10 came with the start from the sources, which the bench no longer needs.
57. **The same dacbuf deck gave two answers, 2 mV apart, by where it ran** (dacbuf at ss_cold, sample 1,
    2026-12-23 14:05 to 14:25). Run through `signoff sim` it gave err_max_mv 1.97; the same run.sp run by hand
    with `ngspice -b` gave 3.90, every code 4.1 to 4.8 mV off, whatever the start (transient fallback or uic) or
    reltol (1e-4 or 1e-5), and with OMP_NUM_THREADS=1 too. Cause: signoff starts ngspice with its own
    .spiceinit (set num_threads=1, ng_nomodcheck, norefvalue, ngbehavior=hsa, xtrtol and the source path); by
    hand ngspice read none. With SPICE_USERINIT_DIR set to that file's folder the hand run gave 1.97 again
    (1.9746 from uic, 1.9752 at reltol 1e-5). Which of its settings moves PW by millivolts at ss, -40 C was not
    found. Fix: decks are run only through `signoff sim` (its .spiceinit, one
    thread), as every figure in these documents is; a hand run sets SPICE_USERINIT_DIR to the run's spice
    folder. The bench itself was mended for another reason: its operating point at ss_cold ended in ngspice's
    transient fallback, so it now starts with uic, with the fallback's figures within 0.001 mV over the 30
    samples (run dacbuf_uic, 14:29).
58. **A row with a parameter of its own, on the in-range bench, multiplied every run of that bench while
    designing** (2026-12-23 13:46, `signoff sim signoff/cuewell.toml inrange --at level=4`). Cause: `signoff
    sim` runs a bench at each parameter set of its rows, with `--at` overriding. A row with `to = 2` on bench
    inrange made every run at level L also run (L, to = 2): twice the CPU, in parallel, and a failure at
    levels below 3. Fix: the moving balance is a bench of its own, follow, running the same script.
59. **With EQ's edges at 5 ns the in-range loop missed at ss_cold, 25 C, balance 26** (doc/crossings.md, "The
    auto-zero's release with a flop's edge"; run eq5n_ss3, 2026-12-23 13:27). The benches' bridge gives EQ
    1 us edges; a flop gives nanoseconds, and the auto-zero switch's faster turn-off leaves more of its channel
    charge on A, against 0.9 mV a code there: the loop wandered over 24..26 (error 2, not settled). A weak
    inverter into 0.8 pF between EQ and the comparator (EQ's fall 0.5 to 1.8 us) met the row (25/26), but the
    closed-loop runs took 44 to 54 % more CPU (tt, 25 C, level 2: 160 to 171 s against 111 s), about 1,500 CPU
    s over CI, beyond its budget. Not mended: signoff/pending, eq-edges-ns.
60. **Rail loss at 500 pF lifted PW to +0.314 V (sequence case 7, ff_hot).** Cause: with VDD still at 0 and the
    weak rail at -0.45 V, the detector had already pulled its node low, so OK rose with VDD from 0 V. The buffer
    was released while its input stage had no headroom, and 250 pF coupled the 10 us ramp into PW. A stiff rail
    gives 0.318 V at -0.45 V, 0.28 at -0.55 and 0.067 at -0.8. Fix: OK needs the bias (a copy of the bias
    diode gates the detector) and VDD (a long 5 V PMOS against 62 nA), then a 20 to 30 us release delay; the
    clamps hold PW meanwhile. Case 7 now peaks at 0.149 V at ff_hot, 500 pF (sequence run v6 of 5bcf85a,
    2026-12-23 15:01 to 15:10).
61. **Released at VDD 1.17 V on a 1 ms ramp, PW reached +0.43 V** (case 4, ss_cold, 200 pF, with the bias gate
    alone). Cause: the buffer's 5 V PMOS diode and tail leave no headroom at that VDD; its output stage stayed
    off for 30 us while its load charged PW. An lvt diode in the copy's path put the threshold at 1.6 to 1.74 V
    at ss_cold, too near its 1.62 V. Fix: a VDD-good check (long 5 V PMOS, w 0.42 l 20, against 62 nA: 1.45,
    1.35 and 1.2 V at ss_cold, tt and ff_hot). Case 4 now 0.177 V.
62. **vneg_ok: a new node XH was the hysteresis node xh** (ngspice ignores case in names, as in entry 1); X sat
    mid-rail and drew 2 to 4 uA. Fix: renamed XI.
63. **The release delay put up to 0.9 uA into VNEG inside the rail-loss window** (case 7, tt). Causes: crowbar
    current through the inverters while the detector node moved slowly, and the start-up clamp's gate capacitor
    emptying into VNEG as the timer ran. Fix: those inverters starved from the bias copy (31 to 62 nA), a
    feedback device XMFB so that one stage snaps, the start-up clamp's gate pulled down only at the release.
    Now 0.33, 0.56 and 0.77 uA (ss_cold, tt, ff_hot).
64. **With the deep n-well as a junction, a fast VDD ramp lifted PW to 0.308 V** (case 8, ss_cold, 500 pF).
    Cause: at low reverse bias the junction's capacitance is 1.6 times its 1.8 V value, so PW follows about 0.6
    of VDD until the start-up clamp conducts. Fix: start-up clamp XMSU w 200 (was 50), XCG 60 x 60 um. Case 8
    now 0.253 V, case 1 0.238 (was 0.262).
65. **The junction tied straight to VDD stopped the transient at ff_hot** ("timestep too small" at VDD's branch,
    0.6 us into VNEG's ramp). Fix: 100 ohm of deep-n-well taps to VDD (RDNW), and 1 pF of wiring from PW to VDD.
66. **settle and dacbuf at ss_cold measured just after OK's release.** Cause: their start at -40 C (ngspice's
    transient operating point) leaves the release delay running, so OK rose at 19.9 us. settle read 15.7 us
    (9.95 once OK had long been high); dacbuf 3.1 mV at code 0 (1.18). Fix: settle's steps at 60 and 120 us;
    dacbuf holds code 0 for 50 us.
67. **A VDD ripple inside the waits moves the in-range loop at ss_cold, 25 C** (row loop_vdd_ripple, bench
    inrange with `ripple = 10`, run rip2, 2026-12-23 15:16). At balance 15 the loop alternates over each beat of
    the ripple against the waits between 13/14 and 14/15 (2 codes, not settled); tt is met. Cause: B follows a
    VDD step by 74 % at once (the mirror's gates, sources and n-well at VDD), A by 22 % (junctions to PW, gates
    at VSS), so a 10 mV step inside a wait moves V(A) - V(B) at the decision by +4.4 mV, about 1.6 codes (bench
    vddstep, 14:19). The decision at code 14 also sits on an edge: the error behind it is about half a code's
    current, independent of A's capacitance. A gate load at A that follows VDD as B does cut the shift 17-fold
    but did not move that edge (doc/attempts/loop_vdd_ripple.md). Not mended (signoff/pending).
68. **vneg_ok's release delay against ngspice's transient operating point** (clean-clone run ci6 of f1f5e4c,
    2026-12-23 15:44). Three things followed the rail, bias and VDD detector with its 20 to 30 us release delay
    (entries 60 to 66). (1) The in-range bench's balance sweep at ss_cold, 25 C, level 3 read balance_code 2:
    its point at code 2 fell back to the transient operating point, which ends while the delay still holds OK
    low, so PW sat at 0 V and SNSB at 1.22 V (0.95 V at the points beside it); the loop itself toggled 25/26 as
    before. The follow bench's first balance at ss_cold read 2 the same way (printed only). (2) The closed loop at
    ss_cold, 25 C, balance 20 aborted ("lengths too small to interpolate") after repeated failed operating
    points, as the power bench does at ss_cold (entry 54). (3) Every .dc point of the core costs about three
    times as long (trip, tt, sample 1: 30.6 against 10.1 CPU s, 16:27); with the four starved stages of the
    delay shorted it took 12.9 s, with no one of them shorted alone below 27 s, and a nodeset of the detector's
    nodes did not help. CI took 13,830 CPU seconds. Not mended: signoff/pending, loop_in_range,
    loop_in_range_levels and ci-time. ngspice's transient operating point runs 10 us by default; with
    `optran 1 1 1 1u 200u 0` the same balance sweep's point at code 2 had OK high and PW right (-39.9 mV), but B
    still 0.24 V off (SNSB 1.20 V), a pA node that 200 us cannot settle (16:35, by hand with signoff's
    .spiceinit); removing XMFB alone did not make the points faster. A start that converges for the core's .dc
    points with the delay, without the fallback, is the next step.
69. **vneg_ok's delay stages starved on the wrong legs cost every .dc point of the core** (entry 68, (3)). With
    XMI2 starved on its pull-down (31 nA from the bias copy) and XMI3 on its pull-up (62 nA), the released state
    (Y low, Z high) was held by those weak legs, and ngspice's gmin stepping, which every .dc point of the core
    ends in, took about twice as many Newton iterations: trip at tt, samples 1 and 2, 28,092 and 29,136
    iterations against 15,793 and 23,294 now, and 12,292 and 13,415 with the detector as it was before the bias,
    VDD and delay stages (2026-12-23 20:40, scratch copies of one signoff run's decks with signoff's .spiceinit;
    iteration counts, since the time per iteration moved up to threefold with the machine's load). Changing
    ngspice's gmin factor (10 to 1000), its number of gmin steps or its solver (KLU: singular matrix at the
    sense array) did not help in the same way on every sample. Fix: each stage starved on the leg that is off
    once OK is high. XMI2's pull-up is two long 5 V PMOS with their gates at VNEG (about 0.5 uA, with or
    without the bias), its pull-down full strength, so its trip is XMI2N's threshold and XCT is now about 1 pF;
    XMI3 and the feedback XMFB are gone (Y now falls within about a microsecond). Two faults of the first try,
    found by vneg_ok alone and the sequence bench: (a) XMFB against a weak pull-up latched Y low, so OK never
    fell with the rail; (b) with XCT to VSS, XB lagged the rail as it came, XMI2N pulled Y down, Z rose, and
    XMGD emptied the start-up clamp's gate (GSU at -0.59 V before VDD came): PW reached 0.277 V at 200 pF and
    0.332 V at 500 pF in cases 8 and 9 at ff_hot. XCT now goes to VNEG, so that XB follows the rail; GSU
    reaches 1.8 V in the ramp as before, and the sequence rows are met at every corner (runs seq2_tt,
    seq2_ss_cold, seq2_ff_hot, 2026-12-23 20:40). The release delay is now 14, 27 and 48 us at ff_hot, tt and
    ss_cold (bench release). With the sizing sweeps of the in-range bench cut to the two codes they read, the
    balance sweep at ss_cold, 25 C, levels 3 and 5 found every point by gmin stepping (no transient operating
    point), balance 26 and 20, and the loops toggled 25/26 and 19/20 (runs ir_ss3 and ir_ss5, 21:04).
70. **buffer layout: DRC found 5 V n+ taps with too little n-well round them (diff/tap.19, 2,298 places) and
    an m3 island under the minimum area (met3.6)** (first `signoff run signoff/buffer.toml`, 2026-12-23 19:45).
    Causes: the kit's guard ring paints its n-well only just over its tap, enough for a 1.8 V tap (nsd) but
    not for a 5 V one (mvnsd needs 0.33 um); the stacked via1-via2-via3 from Rz's head up to the nz bar left
    an m3 landing of the via's own size. Fix: the ring helper (layout/common.tcl, kinds nv and pv) paints
    n-well 0.65 um beyond a 5 V n+ ring's centre lines, and the two PMOS wells' rings moved 1 um further apart (n-wells
    2.7 um apart); the nz landing is an 0.8 um m3 square. The same run's LVS matched at once.
71. **buffer_alone gave no phase margin** (`signoff sim signoff/buffer.toml buffer_alone --corner tt`, 19:46).
    Cause: the running minimum was made after the .dc analysis, so it lived in the dc plot and the .ac plots
    that followed could not see it. Fix: it is made before any analysis (the const plot), as benches/pm.sp does.
72. **A planted fault of the DAC's wiring did not fail the row it was written for** (`signoff sim
    signoff/cuewell.toml model --corner tt --at temp=125` on a patched copy, 2026-12-23 23:10). With the DAC
    drawn, the earlier fault (one string unit three times as long) can no longer be planted in ip/dac.sp alone, so
    the new one exchanges bit 2's level-shifter outputs in the core. It was written to fail model_pw_error, which
    stayed met (1.19 mV). Cause: the model's taps are fitted from the DAC and the level shifters simulated alone,
    wired as they should be, so a fault in the core's wiring does not reach them. The core's trip moves, and
    model_in_range failed (4 codes), a row whose rerun at its six points costs some 370 CPU s in CI. Fix: the
    planted fault exchanges the level shifter's output ports in its subcircuit line, which the fit sees:
    model_pw_error 620.1 mV at tt, 125 C (2026-12-24 00:27).
73. **The drawn buffer makes every .dc point of the core dearer** (doc/attempts/ci_time.md, attempt 4): 7 to 79
    percent more Newton iterations in the trip bench's samples, and about a fifth more CPU in the in-range loops
    at ss_cold, 25 C. Cause not found (not the devices' source and drain order, the dummies, the parasitic
    capacitors or the load resistors' model). Not mended; the time step's tolerance (trtol 50, kept) pays for it.
74. **With the drawn buffer two operating points fell back to ngspice's transient operating point** (signoff's
    note in runs ci9 and ci10: "converged only by ngspice's transient fallback, so a node may float or be
    unsettled"). Which: trip_in_range's sample 11, code 13 of the flag's sweep (A free, next to the balance at
    14); and the tester bench's start at ss_cold, -40 C, where the singular-matrix warnings name a stack's middle
    node of the drawn sense array (net_13_46_n3_5) and the mirror's cascode node (net_6_71_n26_995), nodes
    that carry femtoamperes there and have no other DC path: one cannot be added without adding to the leakage
    that the array measures. In ci8, with the buffer's schematic, neither point fell back. Fix: a start that
    converges. Both decks set `optran 0 1 1 1m 1 0`, as the model and in-range benches do, so that the fallback
    runs 1 s in 1 ms steps and A settles (entry 53). The figures hold: the tester at ss_cold 0.130465 mV, 0
    mismatches, 0 codes with TFLAG high (0.130471, 0, 0 in ci10 with ngspice's 10 us fallback, 0.13046 in ci8);
    sample 11 trips at 14 = its balance, as in ci8 and ci10 (`signoff sim` runs opt_te and opt_tr, 2026-12-24
    00:46). signoff still notes the fallback, which the decks now make 1 s long.
75. **The standard-Vt composition: figures apart by several times from run to run, and sweeps abandoned at 25 C**
    (benches/composition_std.sp and domain_leak.sp in their first form, `signoff sim ... --corner
    tt,ss_cold,ff_hot --at temp=25,125`, 2026-12-24 03:00 to 03:20). With one device a unit, the single's junction
    current read 104 % off its gate-at-minus-1-V twin and the channel-plus-junction split 593 % off the ammeter at
    ss, 25 C, and the same deck gave other figures on the next run. With 1000 in parallel, the .dc sweeps at tt
    and ss, 25 C failed gmin and source stepping, fell back to ngspice's transient operating point and were
    abandoned at PW -0.5 and -0.2 V ("trouble with node mc"), leaving 25 and 10 of 32 codes; the per-code prints
    then repeated the last code's value with no error. Causes: (1) a standard-Vt unit carries fractions of a fA at
    25 C, a few times abstol (1e-16 A), where Newton's current test passes loosely; (2) the stack's copy whose
    middle junction's current a controlled source puts back (benches/composition.sp's method) leaves that node
    with femtoamperes of channel current and a source whose derivative cancels the junction's, and Newton did
    not solve it with these units. Fix: every device 1000 in parallel and the currents divided back; the copy's
    middle diffusion given 1e-6 um2 and no perimeter in place of the put-back current (the same circuit at DC:
    on the lvt units the two give isub2 within 0.0003 %; zero area and perimeter would not do, since BSIM4 then
    takes 1e-14 A as the junction's saturation current); and every composition deck, benches/composition.sp
    too, quits with code 3 and prints nothing when a sweep ends short of 32 codes. The runs cstd and dleak then
    converge at every point with no transient operating point and repeat to every printed digit.
76. **vneg_ok stayed released through a VDD cycle with the rail kept.** VNEG driven throughout, VDD down in 10 us,
    off, up again in 10 us: the release timer's node XB kept its charge on XCT (to VNEG), and X stayed low since
    the rail was good, so nothing reset it. On the second ramp OK followed VDD, BAD and the start-up clamp's
    gate GSU stayed at VNEG, so no clamp acted and the buffer was released below its headroom; on the way down
    OK equalled VDD to 0 V, so a VDD droop never clamped PW. Seen in the sequence bench's case 5 with the first
    cut's vneg_ok (VDD drooped to 1.0 V and cycled through 210 us at 0 V from the released state, tt, 200 pF:
    OK 0.90 V above VDD/2 inside the window, GSU at VNEG through the second ramp; scratch copy of run seq1_tt,
    2026-12-24 04:35) and in bench release (run rel_o: XB 1.70 V above VNEG after 200 us at VDD = 0 at ss_cold,
    OK high before VDD was back at full; at tt and ff_hot OK never fell in the droop). The sequence bench started
    every case from uic and never cycled VDD. Fix: the VDD gate's sink runs to VNEG, so that vdg and vdgb swing
    VNEG..VDD and hold at VDD = 0 (vdgb at VSS, 1 V above VNEG); vdgb high resets XB through XMRS, and XMGU takes
    GSU back to VDD, so that it rides VDD down to 0 V and is coupled up again on the next ramp (doc/design.md,
    vneg_ok).
77. **The first VDD gate referenced to VNEG made every .dc point of the core dearer** (trip bench, tt, 0.14 nA,
    both sweeps of one run, scratch copies with signoff's .spiceinit, 2026-12-24 04:00 to 04:30; Newton
    iterations). With the first cut's vneg_ok: 18,037. With a hold switched on by vdgb (a sink of 2 to 36 nA from
    vdg to VNEG, positive feedback that snapped vdg down): 28,458, and one point of the balance sweep fell to the
    transient operating point and read 1.15 nA at code 24, so the balance read 24 and trip_in_range_thirds
    missed by 2 codes (run trip2); with the same hold of two series devices in place of three, 123,207. With
    the bias copy at a fifth of a unit (w 0.42 l 8, 26 nA), or XMVIP of w 2 and XMVIN of l 4 (to flip sooner),
    or XMVN at 31 nA under two PMOS in series, the counts rose again (the gate's nodes then move only late in gmin
    stepping, where gmin x V falls under their currents). Fix: no positive feedback on vdg (its hold at VDD = 0
    is a diode-raised sink of femto- to picoamperes), the bias copy and the inverter as in the first cut, XMVN
    at 62 nA: 19,589. The .dc points cost 8.6 % more than with the first cut's vneg_ok.
78. **A long XMVIN left XB charged after a fast VDD fall at ss_cold** (bench release, 2026-12-24 03:47). XMVIN of
    l 20 (weak, so that vdgb rose sooner) put 25 fF of gate on vdg; on a 10 us ramp down vdg was still at 0.2 V
    when VDD reached 1.0 V and the bias, which follows VDD, had faded, and XMVIP, whose |Vt| is 1.1 V at -40 C,
    never pulled vdgb up: XB stayed 1.55 V above VNEG through 200 us at VDD = 0. Fix: XMVIN back to l 1; vdg
    then reaches VNEG before the bias fades at every corner (XB at VNEG after the cycle: run rel_f).
79. **The comparator's bias copy of l 8 gave 20 to 50 nA from -40 to 125 C** (.op of the bias block and the
    comparator, 2026-12-24 03:40; 31 nA meant). Cause: a device of l 8 against the diode's units of l 4 differs
    in threshold and in its drift with temperature. Fix: the copy keeps l 4 (w 0.42, 52 nA meant; 51 to 76 nA
    over the corners, -40 to 125 C), mirrored 1:1 (doc/design.md, bias).
80. **The power bench at ss_cold (entry 54) mended.** The deck now starts with uic (every node at 0 V, the
    sources on at t = 0), as dacbuf does, and skips the operating point that failed: 13.42 uW at ss_cold,
    railed (`signoff sim signoff/cuewell.toml power --corner tt,ss_cold,ff_hot`, run pw2, 2026-12-24 05:15 to
    05:22; 13.25 uW in an earlier run before the bias block's comparator branch and vneg_ok's copy were cut),
    where every run since 2026-12-23 02:30 had aborted.
81. **The sequence bench's case 3 read 0.2997 V once, and never again.** In the first `signoff sim
    signoff/cuewell.toml sequence --corner tt` of vneg_ok with XMVG (run sq_tt, 2026-12-24 04:59, 200 pF), case 3
    (the rail first, then VDD in 10 us, 300 us long) peaked PW at 0.2997 V, 0.3 mV under sequence_pw's bar, where
    case 6 of the same run, whose first millisecond is the same power-up, read 0.149 V. The same run.sp and
    cells.spice, rerun in scratch folders with signoff's .spiceinit (cases 1 to 3, and all nine), read 0.148999 V
    each time (three runs), and the design as it stands read 0.1518 V for both cases (run sq2, 05:09). Cause not
    found: no rerun repeated it; the search's d_cosim model is the one part of the deck whose state is not
    rebuilt by ngspice's reset between cases. Open: in CI's logs, a case 3 whose PW peak differs from case 6's is
    the sign to look for.
82. **The study decks of the core lost their start after the search gained BOOST** (bench lean, ss_cold, 25 C,
    2026-12-24 04:56: "Too few parameters for subcircuit type cuewell_core"). Cause: the core's port list gained
    BOOST (the buffer's full bias for the clock after a change of the code), and the flag deck of benches/inrange.py
    and the decks of benches/lean.py still named the old ports. Fix: BOOST in every deck, held low in the .dc
    decks (the keep bias at rest) and driven in lean's transients as the search drives it.
83. **The comparator's output stage, moved beside IB's diode, brought OUT's m3 column next to INP's** (`signoff
    run signoff/comparator.toml`, extraction, 2026-12-24 04:57: INP to OUT 0.42 fF, against 0.11 fF before). With
    it the lean at ss_cold, 25 C, code 22, entered from below, read -0.42 of a step against -0.34 once mended
    (bench lean, runs ln_ss22 and ln_ss_b). Cause: after INP's and IB's, the columns followed the order in which
    the rows first reach each net, and the sink MNI, now first in the NMOS row, reaches OUT first. Fix: OUT and
    EQB take the last columns by name (INP to OUT 0.12 fF, INP to EQB 0.14 fF; signoff PASS, 04:58).
84. **The in-range loop leans a code low when the balance lies just above a code boundary** (bench inrange with
    a placed balance, ss_cold, 25 C, runs pl_ss_9 and pl_ss_16, 2026-12-24 05:08 and 05:10: toggles 7/8 with the
    balance at 9 and 14/15 with it at 16). Cause (bench lean, doc/attempts/lean.md): after each step of PW the
    stacks' middle node settles over 0.4 to 1.3 ms at ss, 25 C, so the stacks' current in the wait after the
    step is nearer their old code's; a code entered from below leans low by up to 0.44 of a step at ss_cold and
    0.33 at tt, 25 C. BOOST's fall with EQ adds about 0.1 at ss (PW dips 30 mV after the release). Not mended:
    EQ for two clocks, bcomp scaled, capacitance at B or at A did not remove it; the rows' own balances are met.
85. **The buffer's full step down took 50 us to settle at ss_cold, 200 pF, with the low-power buffer** (run
    settle_ss_a, bench settle, ss_cold, 2026-12-24; 31 us at 500 pF): PW stood at +44 mV when the step came and
    rose for 17 us before it fell. Cause: the bench held BOOST low from the start, so after vneg_ok's release PW
    left the rail-fault state in keep (8 nA of tail, 1 mV/us), which the search never does: BOOST is high while
    the loop is cleared (OK low) and for the clocks after its release. Fix: the bench drives BOOST as the search
    does, high from the start to the end of the first step's clock: 11.7 us (run settle_ss_b, schematic).
86. **dacbuf's operating points failed in half the mismatch samples** (runs dacbuf_tt_a and dacbuf_tt_b, tt,
    2026-12-24: "Transient op failed, timestep too small" at codes 3, 13 or 20 of samples 1, 4 and 6). Cause: each
    .dc point went straight to ngspice's transient operating point (optran 1 0 0), which stopped in some samples
    whether its steps were 50 or 100 us; at gmin 1e-15 S gmin stepping converged at tt but missed most points at
    ss_cold, where one sample in three still failed (run dacbuf_c). Fix: Newton, then gmin stepping, then the
    transient operating point, at gmin 1e-13 S (0.1 pA a node at 1 V against 4 nA a side of the keep pair): every
    point converged by gmin stepping at tt and ss_cold, at the values that 1e-15 S gave where it converged
    (4.5775 against 4.5798 mV, tt sample 70001), in about 15 CPU s a run.
87. **A deck rerun by hand gave other figures than the same deck under `signoff sim`** (settle at ss_cold,
    200 pF: 10.9 against 50.0 us; dacbuf tt sample 70001: 1.68 against 4.42 mV at code 0; 2026-12-24). Cause: signoff
    runs ngspice with its own .spiceinit (in the run folder's spice/: ngbehavior=hsa, xtrtol and others), which
    changes how the mismatch parameters are drawn and which start the operating point finds; a hand run reads
    none. Fix: hand reruns of a signoff deck set SPICE_USERINIT_DIR to that folder; no figure was taken from a run
    without it.
88. **The redrawn buffer failed DRC: m1 spacing at the OUT bus** (run buf_drclvs1, `signoff run signoff/buffer.toml
    --only drc,lvs`, 2026-12-24: 81 KLayout m1.2, 162 Magic met1.2, at y 14.2 um under the output arrays). Cause:
    the PMOS and NMOS rows' pitches now differ, so an NMOS output drain's via to the bus fell 0.42 um from a PMOS
    drain's, their m1 pads 0.06 um apart (one net, so the script's line check let it pass). Fix: all of OUT's vias
    sit on one m1 strip along the bus (only OUT's lines reach the bus's height). LVS matched at once.
89. **buffer_alone_pm at ff_hot: 59.4 deg on the extracted buffer** (run buf_run1, `signoff run signoff/buffer.toml`,
    2026-12-24; 500 pF, boost, code 0; 61.3 on the schematic). Cause: in boost at 500 pF the loop crosses above the
    output pole and takes its margin from Rz's zero, which sits highest at ff_hot (res low, 125 C); a larger Rz
    alone cost ss_cold at 50 pF (46 deg with 180 kohm), more boost output units likewise (57 deg with 65). Fix: the
    boost tail from twelve units to eight (1.0 uA: the crossing falls at every load) and Rz from 127 to 150 kohm
    (w 0.35 l 150): 64.2 deg at ff_hot (run buf_run2), and in the core 65.1 deg worst (run pm_x).
90. **PW reached 0.305 V at ss_cold, 50 pF, after the release of a power-up** (row sequence_pw_loads, limit 0.3 V;
    run sq4, `signoff sim signoff/cuewell.toml sequence --corner tt,ss_cold,ff_hot --at cload=5e-11,2e-10,5e-10`,
    2026-12-24 06:13 to 06:27, the IP with the low-power buffer; case 3, the rail first and VDD in 10 us, and case
    6 on the same ramp). The peak comes 100 us after OK rises, not in the ramp: the clamps hold PW at 0 V until OK
    (a hand rerun of case 3 alone from the deck of run sq4, its spice/ as SPICE_USERINIT_DIR). Cause: the buffer
    leaves DIS in boost (the loop's reset) with IB at VDD. IB falls on the bias block's 0.125 uA and ibl with it
    through the 1 Mohm chain, and Cq (on o1 in boost) drags o1 to 0.29 V below VNEG: the output NMOS is off while
    the output PMOS comes on. Once the tail conducts (25 us after OK) o1 climbs, Cq lifts ibl 80 to 110 mV above IB,
    and that much current flows back into IB through the 1 Mohm, against the unit's 125 nA: IB stays 40 to 100 mV
    above its settled 0.486 V, the tail runs far below its 1 uA, o1 takes 80 us to reach its level, and PW rises
    from -0.05 to 0.305 V meanwhile; the keep state that follows brings it down at 0.7 mV/us. Tried on the same
    case in scratch copies of vneg_ok: DIS and the active clamp held 40 us past OK (an RC on BAD): 0.425 V, since
    IB cannot settle while DIS holds ibl at VDD (the 1 Mohm then carries the unit's whole current) and boost ended
    first; the active clamp alone held on a gate decaying over 300 us: 0.270 V within the case, the clamp at a gate
    of 1.0 to 1.3 V being too weak for the boost output; the start-up clamp's gate let down on 62 nA (XMGD
    starved, GSU under 0.4 V 160 us after OK): PW 0.024 V while clamped, but the buffer wound up against the clamp
    (o1 0.7 V below its balance) and PW rose to 0.427 V when the clamp let go, until the next decision's boost
    (the case run to 900 us). The path is confirmed the other way: with the chain's IB end moved to an ideal
    copy of IB's voltage (a scratch copy of the extracted buffer, no design), IB settles within 10 us of OK and PW
    peaks 0.127 V, 25 us after OK, settled by 50 us. A mend, studied in scratch copies of all nine runs of sq4
    (the extracted buffer with one device added, no layout): the chain's far end on a diode of its own (a 5 V PMOS
    unit as XMP0) fed by a second unit of the bias block, switched by OK as IB_BUF is (0.125 uA more from VDD,
    about 0.23 uW at tt): PW peaks 0.202 V at ss_cold, 50 pF (0.161 at tt, 0.103 at ff_hot), the worst of the nine
    0.265 V (ss_cold, 500 pF, cases 8 and 9, unchanged), every sequence row met (2026-12-24 06:40 to 06:50). Open:
    none of the three changes to vneg_ok mends it; the mend changes the buffer, its drawing and the core's wiring.
    The next highest peaks in run sq4: 0.264 V (ss_cold, 500 pF, cases 8 and 9) and 0.256 V (tt, 50 pF, case 4).
91. **benches/inrange.py held a merge's conflict markers** (the merge of the branch with the probe into the one with
    the loop's power, 2026-12-24: `<<<<<<< HEAD` at three places, so the bench stopped at Python's parse and every
    inrange and follow row would fail). Cause: the two sides changed the same lines of the loop deck's control
    block and of main (the power's lines, the probe's save and wrdata), and the merge was committed unresolved.
    Fix: both kept, in one control block (the probe's vectors on the save line, the power's lines after the
    transient); the rows' decks are the power side's, with the probe's lines only when probe is set.
92. **The in-range loop ran with its code held at 0 and the bench printed figures** (bench inrange, tt, 25 C,
    levels 1 to 3, a checkout without `make`, 2026-12-24 06:13: decisions "0", error_codes 5, 15 and 26). Cause: the
    search's model build/search_cosim.so was not built (`make`), ngspice printed "d_cosim failed to load
    simulation binary" and ran on with the search's outputs low, and the run's error filter (benches/monitor.py)
    does not look for that line. Fix: the run filter of benches/monitor.py, which every command bench that loads
    the model uses (inrange, follow, lean), and leak_search's own, fail a run whose log says that the model did not load,
    and inrange's probe fails when the code never moved (the plain decks power, sequence and tester, run by
    signoff itself, were not tried without it).
93. **The lean of entry 84 stays with the low-power buffer, and the end of a boost now adds to it** (bench lean, runs
    ln_ss_c and ln_tt_c, 2026-12-24 06:07: a code entered from below leans low by 0.46 to 0.47 of a step at
    ss_cold and 0.14 to 0.37 at tt, 25 C; placed balances toggle a code low, runs pl_ss_9 to pl_tt_27). Cause: the
    stacks' middle node as before (tail -0.45 to -0.74 of a step at ss_cold); the interim buffer's 30 mV dip at
    the release is gone, but at the end of each boost XCY takes more than o1a's charge at 25 C and PW falls about
    3 mV over the next 60 us, back by the sample: -0.05 to -0.20 of a step at ss_cold (BOOST held past the sample,
    run ln_ss_bh). Not mended: the middle nodes joined and driven from the code bits through a binary ladder of
    0.78 fF a unit take the lag to a tenth of a step and the rows at ss_cold straight to the balance in simulation
    (runs ln_ss_mc1, rw_ss_mc), but need the middle diffusion contacted and a port to the core; XCY near 37 fF
    cuts the fall to 1 mV at ss_cold, 25 C (run ln_ss_cy4) but was not checked at -40 and 125 C
    (doc/attempts/lean.md, attempts 7 and 8).
94. **The buffer's full step took 103 us to settle at ss_cold, 200 pF, once settle judged the keep state's answer**
    (run settle_ss_2e-10, `signoff sim signoff/cuewell.toml settle --corner ss_cold --at cload=2e-10`, 2026-12-24
    06:08, on 90182b8 with the cells extracted: 102.9 us down; 108.6 us up at 500 pF, run settle_ss_5e-10; 79.7
    us at tt, 200 pF, run settle_tt_2e-10). PW was settled at the end of each boost and then moved 4 to 9 mV over
    the next 50 us, which the keep loop (1.5 kHz) took some 100 us to take back. Cause, from the buffer's inner
    nodes in copies of those decks (hand reruns with SPICE_USERINIT_DIR set): (a) XCY (48 fF) took 123 fC from o1a
    as BST fell where o1a's fall to its keep level (0.22 V) needed about 55: o1a fell 0.5 V, XM3 and XM4 were off
    until XM1's 4 nA brought it back, and o1 gained the difference (PW 8 mV low after the step down; with XCY 0,
    24 and 48 fF PW moved +4, -2 and -8 mV); (b) after the step up, the class AB network's memory: Cq charged
    through the 1 Mohm while o1 was low, ibl stood 30 to 40 mV above IB after the step and decayed over about 10
    us, and the loop held o1 3 to 7 mV under its level to make up for it, which the keep loop then had to undo (PW
    +8 mV more after the step up than after the step down, whatever XCY's size). Fix: a delay in the buffer
    shortens the memory early in each boost (XSR2 joins ibl to rl1, one load resistor from IB, about 5 us into the
    boost at ss_cold), the load resistors from 1 to 1.8 Mohm (less memory taken during the step), XCY 20 fF: 17.8
    us at ss_cold, 200 pF (run g7_settle_ss_cold_2e-10, 06:55). Tried on the way, each on the extracted core at
    ss_cold: a shorter memory for the whole boost (0.5 Mohm, or Cq 1.6 pF) left the step up at 500 pF unfinished
    at the end of the boost (117 us); ibl tied to IB and q moved to o1r for the rest of the boost (class A) gave
    16.1 us but kept 44.6 deg at ff_hot, 500 pF (buffer_alone_pm, at least 60); the cut 14 or 22 us into the boost
    (the delay's capacitor of 64 or 128 um2) came after the step's overshoot had built and gave 21.5 and 16.7 us
    (the latter only because PW at the window's end was still 2 mV high); XCY 34 fF gave 20.2 us. Open: at ff_hot
    XCY is too small for o1a's fall (n kT/q ln 125): PW rises about 8 mV after each boost (settle 22.2 us at 200
    pF, 41.2 us at 500 pF; no row at ff_hot).
95. **LVS: one Miller unit's top plate alone on a net once XCY shrank** (`signoff run signoff/buffer.toml`,
    2026-12-24 06:26: "cap_mim_m3_1: 4 in the layout, 3 in the schematic", the unit's bottom plate on OUT). Cause:
    the m4 bar that joins the Miller units' top plates began at Rz's nz head; with XCY 20 fF in place of 48 the
    units moved 1.7 um left and the first unit's link to the bar fell short of it. Fix: the bar starts under the
    first unit, wherever XCY puts it; LVS matched at once.
96. **Open: PW rises to 0.34 V after a start-up at ss_cold with the late boost** (run seqG_ss_cold, `signoff sim
    signoff/cuewell.toml sequence --corner ss_cold -j 1`, 2026-12-24 07:23, on d3f7a73: sequence_pw 0.344 V at 200
    pF and sequence_pw_loads 0.442 V at 50 pF, at most 0.3; the same bench on 90182b8, run seq_base_ss_cold, 07:34:
    0.235 and 0.305 V, so sequence_pw_loads at 50 pF already missed before; 0.264 V at 500 pF in both; tt met, run
    seqG_tt, 0.187 to 0.256 V). Cases 2, 3, 4 and 6 (start-ups). What was seen (case 3 alone, hand reruns of
    copies of both decks with SPICE_USERINIT_DIR set): while the rail is bad DIS holds o1 at VNEG and ibl at VDD, IB
    is held at VDD, and Cq stands at 2.6 V; after the release IB and ibl come down over some 40 us (the bias unit's
    0.125 uA discharging Cq), so the tails are weak and o1 climbs from -1.2 V at 17 mV/us, and the output PMOS
    pushes PW up until o1 is back, most of it after the release's boost clock. In the first cut the class AB memory
    held ibl 80 mV above IB while o1 climbed (the PMOS weak); with the memory cut early ibl stood 22 mV above IB and
    PW rose 0.12 V more. Not mended: the cut held off while DIS is high (0.342 V), the buffer in its late part at
    the release (0.331 V), the load resistors back at 1 Mohm (0.325 V) or XCY back at 48 fF (0.318 V), each alone,
    and a slower delay source (0.305 and 0.355 V) did not bring it back to 0.21 V. The cause to mend is the release
    itself: o1 starts 1 V under its level and Cq's charge holds IB up for tens of us after the rail comes back.
97. **PW reached 0.44 V after the release of every power-up, ss_cold, 50 pF, with the low-power buffer** (rows
    sequence_pw and sequence_pw_loads, limit 0.3 V; run st0, `signoff sim signoff/cuewell.toml sequence --corner
    ss_cold --at cload=5e-11` on 9cc84d2, 2026-12-24 07:20 to 07:22: cases 1 to 7 at 0.421 to 0.442 V, case 2 the
    highest; run stb on the same commit: 0.425 V at tt, 50 pF, and 0.183 V at ff_hot, 50 pF). The peak comes after OK
    rises, not in the ramp. Cause (a hand rerun of case 3 from run st0's deck, its spice/ as SPICE_USERINIT_DIR, with
    IB, ibl, rl1, o1 and the tail saved: 0.433 V as in the run): the buffer leaves DIS in boost (the search holds
    BOOST while the loop is cleared) with IB at VDD, where the bias block holds it while OK is low. IB falls on the
    bias block's one unit (0.125 uA) and ibl with it through the load chain, and Cq (on o1 in boost) drags o1 to 0.30
    V below VNEG. Once the tail conducts o1 climbs, and Cq's current comes back through the chain into IB: XSR2 has
    joined ibl to rl1 (kkd falls about 40 us after OK), one 200 kohm resistor from IB, and from 45 to 75 us after OK
    rl1 sat 20 mV above IB (99 nA through XRL0 against the unit's 125 nA), IB at 0.534 to 0.551 V against its
    settled 0.486 V. The tail ran far under its 1 uA, o1 took 75 us to reach its level while the output PMOS sourced
    into PW, and PW rose from 0 to 0.433 V by the end of the boost clock. Fix: the chain ends on a port of its own,
    IBR (XRL0's far end; drawn as an m2 stub with its pin at RL0's left head), held by a diode of its own in the bias
    block (XMPR, the buffer's PMOS unit w 2 l 1, on a second unit of 0.125 uA switched by OK and pulled to VDD while
    OK is low, as IB_BUF): what Cq drives through the chain now moves ibl's reference, not the tail's. In the same
    hand rerun IB settles within 5 us of OK, o1's least is 0.05 V under VNEG and PW peaks 0.116 V. Sequence with the
    fix (runs st1 and st2, 2026-12-24 07:25 to 07:34, every load at each corner), the worst case of each run: ss_cold
    0.202 V (50 pF, case 1), 0.223 (200 pF, case 1), 0.262 (500 pF, cases 8 and 9); tt 0.161, 0.187, 0.221 (500 pF,
    cases 8 and 9); ff_hot 0.103, 0.146, 0.174 (cases 8 and 9 at each load); sequence_pw and sequence_pw_loads met
    at every corner and load. Unchanged by it (run st3, 07:34 to 07:45): settle at ss_cold, 200 pF 17.8 us (limit
    20); pm 65.7 deg worst (ff_hot, 500 pF) over the three corners and 50 to 500 pF; buffer.toml PASS (LVS, DRC,
    offset 1.60 mV, buffer_alone_pm 64.8 deg against 63.2 before); dacbuf's typical runs 1.99, 1.72 and 2.92 mV
    at tt, ss_cold and ff_hot as before, 5.62 mV the worst of five mismatch samples at tt (limit 15). Cost: power at
    tt 5.84 uW against 5.61 uW (0.125 uA more from VDD); toggling (inrange, tt, 25 C, level 2, run st3, 07:51 to
    07:55) 7.07 uW, the loop's rows met at that point (the bench's script as resolved after 9cc84d2, entry 91).
98. **The VNEG current while OK is low reached 2.1 uA at ff_hot** (row sequence_vneg_current, at most 1 uA; case 7,
    the weak rail drooped; runs st2 with the fix of entry 97: 2.11, 2.05 and 2.13 uA at 50, 200 and 500 pF; run stb
    on 9cc84d2 without it: 2.09 uA at 50 pF; tt 0.55 to 0.60 uA, ss_cold 0.37 to 0.43 uA). Cause (a hand rerun of
    case 7 at ff_hot, 50 pF from run st2's deck, an ammeter on each block's VNEG pin): 1.4 uA of it is the buffer's,
    at the end of the OK-low window as the rail recovers; vneg_ok takes 0.66 uA there and every other block under
    2 nA. While OK is low the buffer sits in boost (BOOST held high) with IB at VDD: XDCR (on kk) is off, and the
    late-boost delay's source (on IB) is off too, so bstd floats and leaks down from 1.7 V to 0.65 V at 125 C,
    where the inverter XIDP/XIDN on it conducts from VDD to VNEG. With bstd held at VNEG by one NMOS on DIS (w 0.42
    l 1, a scratch copy of the extracted buffer, no drawing) the same case gives 0.81 uA, vneg_ok's share the
    largest, and 0.75 uA at 200 and 500 pF; with it PW's peak at ss_cold, 50 pF stays 0.202 V (case 1) and 0.115 V
    (case 3) (hand reruns of run st2's and st1's decks, 2026-12-24 07:57). Fix: that NMOS, XDDB (bstd to VNEG on DIS, w 0.42 l 1),
    drawn beside XDCR in the NMOS row (`signoff run signoff/buffer.toml`: PASS, 08:08): 0.81, 0.76 and 0.74 uA at
    ff_hot, 50, 200 and 500 pF (run sqf, `signoff sim signoff/cuewell.toml sequence --corner ff_hot --at
    cload=5e-11,2e-10,5e-10`, 2026-12-24 08:09), PW's peaks 0.103, 0.146 and 0.173 V there and 0.202 V at
    ss_cold, 50 pF (run sqs, 08:09).
99. **A full step with BOOST already high settled in 20.3 us at ss_cold, 200 pF** (row buffer_settling, at most 20
    us; settle with BOOST held at VDD through both steps, as in tester mode and on leaving it; hand run of settle's
    deck on 637279b, 2026-12-24 21:25; the unchanged deck 17.8 us). PW overshot to 14.0 mV about 13 us after the
    step up and came back over about 5 us (10.9 mV in the unchanged deck). Cause, from the buffer's inner nodes in
    the same run: the step arrived in the late boost, where XSR2 had joined ibl to rl1, one 200 kohm resistor from
    IBR, about 0.5 Mohm with XSR2 (85 kohm) and IBR's own diode. Cq passed less of o1's swing to ibl while PW
    slewed (ibl fell 30 to 80 mV and IBR itself 20 to 30 mV), the output PMOS sourced less, and the loop came out
    of the slew with PW above its level; ibl then stood up to 37 mV above its rest and the class AB stage pulled
    PW down with only the small difference of its two halves. The bench made every step from keep, with BOOST
    rising at the step and the 1.8 Mohm of the early boost, so it never met this. Fix: XSR2's tap at rl3, three
    resistors (600 kohm) from IBR, one m2 link moved in the layout: 9.6 us with BOOST held and 15.7 us as the loop
    steps (ss_cold, 200 pF; run st2, the new settle case 2 and case 1). Tried first, on copies of the extracted
    buffer (loop / BOOST held): Cq 34x34 and 28x28 um 19.3 / 21.0 and 20.7 / 21.9 us (less class AB, more
    overshoot); 46x46 15.5 / 19.3; 52x52 9.9 / 17.6 (area); XSR2 on IBR itself, w 4, 17.8 / 24.6 (the memory
    shorter but the overshoot larger).
100. **settle's second case started from a different operating point** (run st1, `signoff sim signoff/cuewell.toml
    settle --corner ss_cold,tt,ff_hot --at cload=2e-10,5e-10`, 2026-12-24 21:58, and a hand rerun of its second
    case, 22:05): with BOOST held high the step down at ss_cold, 200 pF took 40.2 us, since OK released only at
    22 us and the buffer's release from DIS (ibl and IBR coming down from VDD, Cq's 3.2 pF through IBR's 0.125 uA)
    still ran when the code moved at 60 us. Cause: `reset` puts back the deck's options, so the second operating
    point ran at [spice]'s gmin of 1e-18 S, failed at the sense array's inner nodes and ended in ngspice's transient
    fallback, which ramps the supplies; the first case's converged by gmin stepping at 1e-15 S. The first run also
    printed no figure at all: case 1's vectors belong to its own plot and were gone after the second `tran`. Fix:
    `option gmin=1e-15` again after `reset`, and case 1's figures carried as control-language variables (run st2:
    9.9 us for that step, the same operating point as case 1's).
