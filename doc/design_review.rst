Design review table
===================

The faults found in cue-well's reviews, one row each: the design review before any circuit existed (DR1 to
DR8), a second review of that design (S1, S2), the review of the first cut (F1 to F8) and the review of the
drawn core (F9 to F13), the review of the plan beyond the specification (F14 to F18, F14 to F17 being the
n-well monitor's) and the review of the landed design (F19, F20). Each row gives the failing
case, its severity, the fix (or the reason for none), the test or run that covers it, and its status.
"Run" means the run was made and its output read; the runs are named in the datasheet's table of runs.

Severity: **high** breaks a binding row or the IP's safety; **medium** leaves a row unproven or a figure
unmeasured; **low** a weakness with no failing case.

.. list-table::
   :header-rows: 1
   :widths: 5 24 7 22 22 20

   * - ID
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - DR1
     - any leakage bench at the default gmin (1e-12 S): BSIM4's gmin x V across each junction is a
       thousand times the real junction current at 25 C and invents a minimum and a balance
     - high
     - gmin 1e-18 S, abstol 1e-16 A, chgtol 1e-19 C in the [spice] options of every configuration
     - composition bench, every corner, 25 and 125 C: junction current within 0.3 % of jss ad + jsws
       (pd - Weff); a further 1000-fold drop of gmin moves no figure by more than 0.045 %
     - covered (doc/composition.md)
   * - DR2
     - leak_at_settled at tt and ss, 125 C, with the stack's middle node left out of k: the loop never
       leaves code 0
     - high
     - k is the stack's whole junction current at B, measured; N2/N3 share one minimum middle diffusion,
       the schematic's ad/as/pd/ps equal the drawn ones
     - composition bench (k = 1.22 to 1.385); leak_search at every corner, 25 and 125 C; sense_array's
       LVS and its block row on the drawn array
     - covered; rho k is 0.94 to 0.99 at ss and tt, 125 C, lowest codes (listed in signoff/pending)
   * - DR3
     - the paper's 1:1 array (rho = 2) with a stack factor near 2: the loop rails at code 0
     - high
     - rho = 0.769, below 0.8 of the least s (3.93)
     - composition bench at every corner; leak_search at every corner, 25 and 125 C
     - covered
   * - DR4
     - no trip code inside 0..31 at 25 C leaves trip_vs_balance and model_trip_agreement without a figure
     - medium
     - code 32 = none in every bench; the benches print trip, balance, difference and closest approach
     - trip bench (30 samples, tt); the in-range rows (F2) show the monitor deciding; the model bench prints
       the model's trip against the core's with no test current (model_trip_agreement, 32 = 32) and with the
       balance in each third (model_in_range), every corner, 25 and 125 C
     - covered
   * - DR5
     - trip as a slow transient sweep does not fit CI
     - medium
     - trip and balance are .dc sweeps of the core; only leak_search, inrange and power are closed-loop
       transients; CI within 30 minutes on 8 cores
     - CI's printed time (README)
     - covered
   * - DR6
     - VNEG absent or late: the buffer pulls PW to +0.6 V (latch-up trigger)
     - high
     - vneg_ok: OK low cuts the buffer's currents, forces code 0 and clamps PW to VSS
     - sequence bench at every corner (locked rows sequence_pw, sequence_vneg)
     - covered
   * - DR7
     - ATEST at -0.62 V forward-biases a pad ESD diode to VSS
     - medium
     - integration rule: ATEST's pad has ESD diodes to VNEG and VDD only; the tester bench carries them
     - tester bench at every corner
     - covered
   * - DR8
     - tester mode needed the 32 kHz clock
     - medium
     - code = TMODE ? TCODE : code_q and TFLAG = TMODE & flag, combinational
     - tests/search_tb.sv (tester mode with no clock edge); tester bench with CLK running and held low
     - covered
   * - S1
     - a VDD ramp lifts PW through the deep n-well's capacitance before any clamp works
     - high
     - start-up clamp in vneg_ok (lvt NMOS in PW, gate coupled to VDD)
     - sequence bench, half the 200 pF to VDD, 10 us ramp, every corner
     - covered
   * - S2
     - nothing switched the buffer off while VNEG is missing: the open rail charges up
     - high
     - bias cuts the buffer's current while OK is low
     - sequence bench, open rail with 100 nF (row sequence_vneg, every corner)
     - covered
   * - F1
     - with the balance inside the range the loop cycles over three to seven codes (A moves 30 to 40 mV in
       a wait, hysteresis 12 to 27 mV)
     - high
     - the search pulses eq for one clock after each decision, and the comparator's auto-zero closes the
       OTA onto A then, so each wait starts with A at the trip point. The inverter's threshold sits at V(B)
       at 25 C, the drawn INP is shielded from OUT and EQB, and the hysteresis is on in tester mode only.
       The bench runs 24 waits after the walk. Metal caps from the code bits to B cancel B's kick by each PW step
       (ip/bcomp.sp). A cascode at A was tried and dropped (false .dc solutions),
       and so was the step one clock after the auto-zero (doc/failures.md, doc/attempts/loop_in_range.md)
     - inrange bench: closed loop at every corner, 25 and 125 C, balance in each third (rows
       loop_in_range, loop_in_range_settled)
     - closed: met at all 18 points, each a one-code toggle at the balance, all settled (run ci4, clean
       clone of 8b8f837, README.md). At ss_cold, 25 C it had settled one code below the balance (error 2):
       PW's step couples charge into B, which P1 returns twice into A. Binary-weighted metal caps from the
       code bits to B (ip/bcomp.sp) cancel that charge; as the kit's cap card they left the tester bench
       without a start at ss_cold, as their capacitance alone they do not (doc/failures.md 55 and 56,
       doc/attempts/loop_in_range.md, attempts 10 and 11)
   * - F2
     - on these cards the flag is 0 at every code, so a stuck comparator or a 1:1 mirror passes
       trip_vs_balance and tflag_mismatch
     - high
     - a bench-only test current from SNSB puts the balance in the lower, middle and upper third
     - trip bench with itest (trip_in_range, 30 samples; trip_in_range_thirds; trip_balance_in_range);
       inrange bench; tester bench prints flag_high_codes; a planted lost mirror unit
     - fixed: trip = balance at 5, 14 and 26 (schematic and extracted, nominal); TFLAG high at 17 (tt)
       and 13 (ff_hot) codes of 32; the lost mirror unit is caught. At ss_cold the tester's flag stays low
       (signoff/pending)
   * - F3
     - dacbuf with 30 samples at each corner: 12 of 90 above 15 mV (worst 28.3 mV)
     - high
     - buffer pair and mirror of 64 um2 a device
     - dacbuf, 30 fixed-seed samples at each corner (locked pwell_error)
     - fixed: 6.46 mV worst of the 90 samples, extracted core (README, run ci)
   * - F4
     - a droop of VNEG at code 31 leaves the output stage on: 171 uA into VNEG, OK never returns on a
       weak rail
     - high
     - vneg_ok's BAD pulls the buffer's o1 and o1a to VNEG while the rail is bad
     - sequence bench, droop of a weak rail at code 31 (rows sequence_vneg_current, sequence_ok_returns)
     - fixed: at most 0.40 uA into VNEG while OK is low, and OK returns, at every corner
   * - F5
     - a full step down (31 to 0) lifts PW by up to +194 mV
     - medium
     - none in the buffer: the overshoot comes from o1 recovering from VNEG through Cc on the 2 uA tail, and
       stays well under the 0.3 V row (the logic's single steps never cause it; reset, a rail fault and the
       end of tester mode do)
     - settle bench at 200 and 500 pF prints PW's peak (row settle_pw_peak, every corner)
     - met: PW's peak at most 0.189 V (ss_cold, 500 pF)
   * - F6
     - settle, dacbuf and sequence left the sense array, mirror and comparator out; sequence drove the
       code with a B-source
     - medium
     - the benches carry the whole core; sequence runs the search through d_cosim
     - the benches themselves (benches/settle.sp, dacbuf.sp, sequence.sp)
     - fixed
   * - F7
     - the p-well to deep-n-well junction is missing; no schematic had wire loads
     - medium
     - the junction is back, next to the sense array in the core (so that the extracted cell, which Magic
       gives only its capacitance, is simulated with it too), as the kit's card without its series
       resistance, whose 4e-13 ohm made the stiff node (doc/failures.md); estimated wire loads (CW capacitors)
       in every schematic that is not drawn
     - the benches that carry the whole core
     - fixed
   * - F8
     - HOLD and TMODE reach code_q's update without a synchroniser (by reading)
     - low
     - rtl/search.sv takes HOLD and TMODE through 2-flop synchronisers into the loop's register; the tester's
       paths (code = TCODE, TFLAG = flag) stay combinational
     - tests/search_tb.sv (pytest, seven checks of the synchronised HOLD and TMODE); the logic bench (row
       logic_bench: HOLD freezes the code, the next decision a whole wait and the synchroniser's 2 clocks after
       the release; tester mode with CLK stopped); the reset test (row logic_reset)
     - closed
   * - F9
     - rail loss at the largest p-well load: sequence case 7 (weak rail's droop at code 31) at 500 pF peaks
       at +0.314 V at ff_hot, at the VDD ramp while the weak rail stands at -0.45 V, which the detector counts
       as good
     - high
     - OK needs the rail, the bias and VDD (a VDD-good check against the buffer's 5 V PMOS headroom), then a
       20 to 30 us release delay; start-up clamp four times wider (ip/vneg_ok.sp, doc/design.md, "vneg_ok")
     - sequence bench with the load as a parameter: row sequence_pw_loads (50 and 500 pF, every corner); the
       locked sequence rows at 200 pF
     - fixed: case 7 at 500 pF 0.149 V at ff_hot; every case at most 0.253 V at 50, 200 and 500 pF (sequence
       runs v6, 2026-12-23 15:01 to 15:10; the same in run ci6); at most 0.268 V (ss_cold, 500 pF) in run ci8,
       after the delay's stages were starved on their off legs (doc/failures.md, 69), which also gave back the two
       in-range points that the delay had left to a false operating point or without a start (doc/failures.md,
       68); at most 0.266 V in run ci10, with the DAC and buffer drawn and extracted
   * - F10
     - supply movement inside a wait: at ss_cold, 25 C a 20 mV fall of VDD 170 us into a wait moves V(A) - V(B)
       at the decision by +11.6 mV; held-out loops with +-10 mV of ripple wander over three codes
     - high
     - none kept: a gate load at A imaging the mirror's gates (six, three and four units) cut the shift of a
       10 mV step from +4.4 to +0.26 mV but did not hold the loop at ss_cold (doc/attempts/loop_vdd_ripple.md)
     - row loop_vdd_ripple (balance 15, +-10 mV at 1.1 kHz, tt and ss_cold, 25 C); bench vddstep (the shift,
       doc/crossings.md, "Supply movement within a wait")
     - open: met at tt, 2 codes at ss_cold (signoff/pending); integration rule 9 of the datasheet
   * - F11
     - IBIAS missing or late with both rails good: OK stays high, the clamp is off and CODE reads as if the
       loop ran, while the buffer has no bias
     - high
     - OK needs the bias: a copy of one bias unit gates the detector, so that a missing bias clamps PW, holds
       the buffer off and forces code 0 as a missing rail does
     - sequence cases 8 and 9 (IBIAS late and missing, no 10 Mohm path, a domain's deep n-well as a junction on
       PW): rows sequence_bias_missing_ok, sequence_bias_missing_code, sequence_bias_late_returns; their PW
       peaks count in sequence_pw and sequence_pw_loads
     - fixed: OK low and code 0 while the bias is missing, OK and code 31 back once it comes, at every corner
       and load (runs v6; runs ci6, ci8 and ci10)
   * - F12
     - held-out in-range loops leaned low: at tt, 25 C with the balance between the lower and middle levels
       and at ss_cold, 25 C between the middle and upper, the loop toggled one and two codes below it
     - high
     - F1's: bcomp cancels B's kick by each PW step; no further change
     - rows loop_in_range_levels (balances 10 and 20, tt and ss_cold, 25 C) and loop_follows_down (balance
       26 falling to 15 in mid-run, every corner, 25 C), benches inrange and follow
     - met: toggles at every held-out level, 9/10 and 19/20, and follows the balance down to 14/15 at every
       corner (runs of 2026-12-23 13:21 to 13:59, and runs ci8 and ci10 at every point, ss_cold, balance 20 included, after
       the run ci6 had aborted there: doc/failures.md, 68 and 69). Open beyond the rows: a balance placed just
       above a code boundary (a test current of the bench's choosing) is decided a code low, by up to 0.47 of a
       step entered from below at ss_cold, 25 C and 0.14 to 0.37 at tt, 25 C; cause, the sense array's stacks,
       whose middle node follows each step of PW through its junction and settles over 0.4 to 1.3 ms at ss, 25 C
       (bench lean, runs ln_ss_c and ln_tt_c; bench inrange with probe, runs pl_ss_9 to pl_tt_27, 2026-12-24
       06:07 to 06:49; doc/attempts/lean.md, nine attempts; signoff/pending, in-range-lean)
   * - F13
     - the design notes gave the decision's window as 458 us; EQ's edges are the bridge's 1 us in every
       bench, where a flop gives nanoseconds (by reading)
     - low
     - the notes give 13 clocks, 397 us (doc/design.md, "The monitor where it decides"). One run of the
       in-range loop with EQ at 5 ns (doc/crossings.md): at ss_cold, 25 C, balance 26 it wanders over 24..26
       (error 2); a release slowed in the IP met it but costs about 1,500 CPU s in CI and is not in the design
     - inrange at ss_cold, 25 C, level 3, EQ at 5 ns (run eq5n_ss3, 2026-12-23 13:27; again on the drawn DAC and
       buffer, run eq5n_1bd, 2026-12-24 01:13: 24..26, error 2)
     - open: signoff/pending, eq-edges-ns
   * - F14
     - the n-well path with VPOS late or missing: its n-wells and switches forward-biased
     - high
     - not built: the n-well monitor is the specification's later work
     - none yet
     - open: signoff/pending, nwell-monitor and nwell-review-faults
   * - F15
     - ATESTP through a 5 kohm switch misses its 10 mV
     - medium
     - not built (as F14)
     - none yet
     - open: signoff/pending, nwell-review-faults
   * - F16
     - the NW clamp's current sized without the p-well's junction
     - medium
     - not built (as F14)
     - none yet
     - open: signoff/pending, nwell-review-faults
   * - F17
     - CI's CPU with the n-well rows as separate runs
     - medium
     - not built (as F14); CI's figure for the p-well alone is in the datasheet's table of runs
     - none yet
     - open: signoff/pending, nwell-review-faults
   * - F18
     - an always-on monitor that costs more than it saves: at 95 uW (tt, code 31, run ci10) the IP paid for
       itself only above about 120 mm of off nfet_01v8_lvt at 125 C and never at 25 C; at 20 uW, above 25 mm
       at 125 C
     - medium
     - the buffer rests on a keep bias (8 nA tail, 0.63 uA output stage) and takes its full bias (boost, class
       AB) for one clock after each change of the code, while the loop is cleared and in tester mode (BOOST
       from the search); the bias block's comparator copy and the comparator's output stage cut; the
       break-even width in the datasheet, per corner and temperature, for both designs
     - rows quiescent_power_low (railed at code 31) and quiescent_power_toggling (the in-range loop toggling at
       level 2), at most 10 uW at tt; quiescent_power at every corner (min, typ, max); buffer_phase_margin with
       both states; buffer_settling and settle_pw_peak from the state in which a step arrives; pwell_error in
       keep; pwell_kick_recovery; the datasheet's Break-even section (runs dleak4 and pw4)
     - fixed: 5.84 uW railed and 7.12 uW toggling at tt (run ci12; 4.91 and 8.50 uW railed at ss_cold and
       ff_hot, run pw5); every locked row met in ci12; break-even 0.172 m of off standard-Vt NMOS at tt, 125 C,
       against 2.92 m at 95.2 uW (datasheet, Break-even). Open: CI's CPU (signoff/pending, ci-cpu)
   * - F19
     - VDD cycled while VNEG stays: vneg_ok's release timer kept its charge, so on the second VDD ramp OK
       followed VDD, BAD and the start-up clamp's gate stayed at VNEG, no clamp acted and the search saw the
       rail good; on the way down OK equalled VDD to 0 V, so a VDD droop never clamped PW
     - high
     - the VDD gate's sink runs to VNEG, so that it holds at VDD = 0; VDD below the gate resets the release
       timer (XMRS) and takes the start-up clamp's gate back to VDD (XMGU; XMGU2 while the rail or the bias is
       bad), so the clamps act again on the next ramp (ip/vneg_ok.sp)
     - sequence case 5 from the released state (VDD drooped to 1.0 V and cycled to 0 V with the rail kept, PW
       back at 0 V), rows sequence_ok_early (200 pF) and sequence_ok_early_loads (50 and 500 pF), every
       corner; its PW peaks count in sequence_pw and sequence_pw_loads; bench release
     - fixed: OK early in no case, PW's peak at most 0.264 V over every case, load and corner (run ci12;
       sequence_ok_early and sequence_ok_early_loads met; doc/failures.md, 76)
   * - F20
     - a full step with BOOST already high (tester mode, leaving it): 20.3 us at ss_cold, 200 pF
     - medium
     - the late boost's tap (XSR2) three load resistors from IBR, not one
     - settle case 2 (BOOST held) in buffer_settling and settle_pw_peak
     - fixed: 15.7 us, both cases (run st2)
