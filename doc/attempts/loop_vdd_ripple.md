# loop_vdd_ripple: the in-range loop with VDD ripple

Row: the in-range closed loop (bench inrange) at balance 15 (level 2), tt and ss_cold at 25 C, with VDD moving
+-10 mV (square, 1 us edges, 1.1 kHz, not locked to CLK): the codes judged lie within 1 code of the balance
(inrange.error_codes at most 1) and span one code at most (loop_vdd_ripple_settled). With a ripple the bench
judges the last 14 decisions, one beat of the ripple's edges (2.2 kHz) against the decisions (2.048 kHz), and
runs 10 waits longer, so that the window ends as late after the walk as the plain row's 4 decisions do.

Runs: `signoff sim signoff/cuewell.toml inrange --corner C --at temp=25 --at level=2 --at ripple=10 --out
build/signoff/NAME`, 2026-12-23, the drawn cells extracted, one run folder each; CPU seconds from
`/usr/bin/time -v` (user).

## The design as it is (commit b4b6c50)

- ss_cold (run rip2, 15:16, 182 CPU s): 2 codes, not settled. Decisions: 0 .. 11 10 11 12 13 14, then 13/14 from
  the 17th to the 31st, 14/15 from the 31st to the 43rd, 13/14 again from the 44th to the 49th. itest 31.5 pA,
  balance 15.
- tt (run rip3, 15:26, commit 40fc91b with the same bench and core, 165 CPU s): 1 code, settled: 14/15 from the
  16th decision to the 49th (run rip1 on 70e6b10, 10 waits shorter, 14:43, 123 CPU s: the same to the 39th).

The mechanism (bench vddstep, doc/crossings.md, "Supply movement within a wait"): a 10 mV fall of VDD 170 us
into a wait moves V(A) - V(B) at the decision by +4.4 mV at ss_cold, 25 C (0.44 V/V) and by +3.6 mV at tt. B
follows 74 % of the step at once (the mirror's gates, sources and n-well at VDD), A 22 %. One code at the balance
is 2.7 mV of A - B at ss_cold, so each 20 mV edge of the ripple is worth about three codes there, wherever it
falls in the wait after the auto-zero.

## Attempt 1: the mirror's gates imaged at A, six units (not kept)

A new leaf cell, aimage: pfet_01v8 gates at A with sources, drains and n-well at VDD, 6 x (w 10, l 10) and
6 x (w 20, l 1), the gates of six mirror units where B carries three. A then follows a VDD step as B does, and
its capacitance (about 2.4 pF, from 0.85 pF) approaches twice B's, so that P1's extra current after a supply
step moves A about as fast as P2's moves B.
- vddstep, 10 mV fall (14:51): ss_cold +0.26 mV at 170 us (from +4.4), +0.14 to +0.32 mV over the wait; tt
  +1.0 mV at 170 us (from +3.6). A and B now follow the step alike (7.33 and 7.46 mV at ss_cold).
- One code at the balance shrinks with A's larger capacitance: 0.95 mV of A - B at ss_cold (from 2.7 mV;
  vddstep at codes 13 to 16, 15:00, against the design as it is at 15:04).
- inrange with the ripple (14:52, 39 waits, judged as the plain row): tt 14/15, met (118 CPU s); ss_cold 2 codes,
  not settled (125 CPU s), 13/14 from the 15th decision to the 32nd.
- inrange with no ripple, ss_cold (15:00): 13/14 from the 15th decision to the 39th, 2 codes: the row
  loop_in_range at ss_cold, 25 C, level 2, which the design meets, would be lost.

## Attempt 2: half the image, three units (not kept)

aimage with 3 x (w 10, l 10) and 3 x (w 20, l 1).
- vddstep, 10 mV fall (15:22): ss_cold +1.3 mV at 170 us (+1.2 to +1.4 over the wait); tt +1.7 mV.
- inrange at ss_cold with no ripple (15:05, 123 CPU s): 1 code, settled (13/14 from the 15th decision, 14/15
  from the 27th).
- inrange at ss_cold with the ripple: 2 codes, not settled, in the 39-wait run (15:05, 133 CPU s: 14/15 only
  from the 31st decision) and in the 49-wait run (15:16, 174 CPU s), whose decisions match those of the design
  as it is, decision for decision: 13/14 to the 31st, 14/15 to the 43rd, 13/14 from the 44th.

## What the attempts show

The loop at ss_cold, 25 C, balance 15 sits on an edge at code 14 whatever A's capacitance: the core settled
at code 14 (B at rest, an auto-zero, then a whole wait; vddstep, no step) gives a flag of 0.09 V on the design as
it is and 0.49 V (the inverter's threshold) with attempt 1, where it should be low. The error that puts the trip at
code 14 is about half a code's current (-2.7 pA of net current at code 14 on the balance sweep) on both designs:
with A's capacitance 2.8 times larger it shrank in A - B just as the code's step did, so it acts as a current,
not as a voltage of the comparator. A likely cause, not yet shown by a run: the balance sweep holds A at V(B),
while the auto-zero leaves A at B plus the OTA's offset (about -2.7 mV), which moves the net current into A
through the singles' and P1's output conductance. The image therefore does not move the edge. On that edge a small
disturbance decides code 14: the creep while B recovers from the walk (13/14 before the 27th decision with no
ripple), or the ripple over half of its beat, with the image (attempt 2) as without it. Best figure: 2 codes at
ss_cold (tt met), for the design as it is and both attempts.

## Attempt 3: four units (not kept)

aimage with 4 x (w 10, l 10) and 4 x (w 20, l 1), between attempts 1 and 2, on a copy of commit 09f9df6 (the
design of this document's runs plus the rail, bias and VDD detector of vneg_ok): `signoff sim ... inrange
--corner ss_cold --at temp=25 --at level=2` with and without `--at ripple=10`, 2026-12-23 15:33 to 15:38 (runs
a3_plain and a3_rip).
- With the ripple: 2 codes, not settled. Decisions: 13/14 from the 15th to the 31st, 14/15 from the 31st to the
  44th, 13/14 from the 45th: the pattern of the design as it is.
- Without the ripple: no figure. The loop's transient aborted ("lengths too small to interpolate") before the
  first decision; the image's gate load at A left the closed loop with no start at ss_cold, 25 C.

## After three attempts

loop_vdd_ripple stays open at ss_cold, 25 C (signoff/pending), best figure 2 codes, not settled; tt met. The
image at A cuts the supply's shift at the decision (attempt 1: 17 times) but not the miss, which sits on the
edge at code 14 described above. What is left untried, and why: A held at B for the balance in the loop as in
the sweep (an auto-zero that cancels the OTA's offset at its input, not at A), then attempt 1's image. The
comparator is drawn, so that change is a new drawing and its cell's sign-off as well.
