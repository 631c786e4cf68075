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
7. **Benches with the sense array on PW ran over 100 times slower** (dacbuf at ss did not finish in 10 minutes).
   Cause: not found yet. The settle, dacbuf and sequence benches leave the sense array, mirror and comparator
   out of the core for now. This is open, and it is listed in signoff/pending.
