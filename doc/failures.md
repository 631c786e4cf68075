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
   (A moves far more per code than the hysteresis window). The architecture's "continuation keeps the
   hysteresis" does not hold on ngspice 45; this is noted in docs/review.md.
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
