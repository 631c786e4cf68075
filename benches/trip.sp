trip: comparator trip code against the code where the mirrored currents balance (analog core)
* Row trip_vs_balance (trip.error_codes, max 1, 30 mismatch samples at tt 25 C; each sample is one run).
* The analog core in the bench environment (doc/design.md, "Bench environment"), tester mode off.
* 1. .dc of the code up through 0..31 (the code bits from one swept source) with A held at V(B) (ehold
*    follows SNSB; rhold shorts it onto SNSA): the holder's current is I(P1) - I(N1), the mirrored current
*    less the singles'; balance_code = first code where it is >= 0, else 32.
* 2. .dc again with A free, codes 0 to balance_code + 3 (at most 31): trip_code = first code with FLAG = 1,
*    else 32. error_codes = abs(trip_code - balance_code). A trip above the swept codes is more than 3
*    codes off and fails the rows (limit 1) as 32 does; with the balance in the middle third the sweep
*    is about half as long (trip_in_range's 30 samples, balance near 14).
* 3. Closest approach, a design figure of the nominal cards with no test current (itest = 0 and the
*    kit's mismatch off: the balance lies outside 0..31): B held at VDD (the mirror off) and A held at a
*    set voltage, the holder carries the singles' current alone (less P1's drain junction); two sweeps,
*    at the least and the greatest V(B) of sweep 1, interpolated to each code's V(B). ratio = I(N1) /
*    I(P1), I(P1) = I(N1) + the holder's current of sweep 1; closest_ratio = its least value over the
*    codes, closest_code where it is. No row reads these figures: a mismatch sample or a run with a test
*    current leaves the two sweeps out (half the run's time).
* Cost: ngspice solves every .dc point afresh from its junction start, not from the point before (a
*    point repeated costs as much as the first), and on the whole core the direct Newton solve always
*    fails and ends in gmin stepping. So the solve goes straight to gmin stepping (noopiter) and steps
*    gmin by 100 a step in place of 10: about 200 Newton iterations a point in place of 380, the same
*    operating point (V(A) within 40 uV, every flag and holder sign the same), tolerances as [spice].
* No figure rests on a measure that can fail: the codes are found by loops over the swept vectors.
* itest > 0: the bench's test current (never part of the IP), sunk from SNSB by a sink with 0.1 V of
* compliance and 1 Tohm across, moves the balance into 0..31 so that the comparator decides.

.include ../ip/cuewell_core.sp
.param vdd=1.8 vneg=-1.0
.param itest=0
.csparam itest_cs={itest}
.csparam mismatch_cs={MC_MM_SWITCH}

* bench environment
vdd vdd 0 {vdd}
vss vss 0 0
vneg vnegs 0 {vneg}
rneg vnegs vneg 100
vrefn vrefns 0 -0.62
rrefn vrefns vrefn 1k
ibias vdd ibias 1u
rbias vdd ibias 10meg
cpw pw 0 200p
ratest atest 0 1meg
vtmode tmode 0 0
veq eq 0 0
* BOOST low: the buffer's keep bias, the state in which the loop decides
vboost boost 0 0
btest snsb 0 I = itest*(1 - exp(-max(v(snsb), 0)/0.1)) + 1e-12*sgn(itest)*v(snsb)

* the code, swept; bit k = vdd x (floor(code/2^k) mod 2)
vcode code 0 0
bc0 c0 0 v={vdd}*(floor((v(code)+0.5)/1) - 2*floor((v(code)+0.5)/2))
bc1 c1 0 v={vdd}*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
bc2 c2 0 v={vdd}*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
bc3 c3 0 v={vdd}*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
bc4 c4 0 v={vdd}*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))

xcore vdd vss vneg vrefn ibias pw atest snsa snsb c0 c1 c2 c3 c4 flag tmode ok eq boost cuewell_core

* holders, open (1e15 ohm, 1.2 fA at most) unless a sweep closes them (1 ohm)
* A at V(B), for the balance
ehold hold 0 snsb 0 1
rhold hold snsa 1e15
* A at a set voltage and B at VDD, for the singles' current alone
vseta seta 0 1
rseta seta snsa 1e15
rsetb vdd snsb 1e15

.control
save v(vdd) v(flag) v(snsa) v(snsb) v(pw) i(ehold) i(vseta) v(ok)
option noopiter gminfactor=100
* a point that gmin and source stepping miss falls back to a transient operating point: 1 s in 1 ms steps, so
* that A (picoamperes on about 0.85 pF) settles there (doc/failures.md, 53); with the drawn buffer one point
* of the 63 runs in CI (trip_in_range's sample 11, code 13 of the flag's sweep) takes it
optran 0 1 1 1m 1 0
* 1: balance, A held at V(B)
alter rhold = 1
dc vcode 0 31 1
let inet = i(ehold)
let vbv = v(snsb)
let pwv = v(pw)
let okv = v(ok)
alter rhold = 1e15
let balance_code = 32
let c = 31
while c >= 0
  if inet[c] >= 0
    let balance_code = c
  end
  let c = c - 1
end
* 2: trip, over codes 0 to balance_code + 3 (all 32 from a balance at 28 up): a trip above that is more than 3
* codes off, so its row fails either way, and trip_code then reads 32. A floats here (its holder open), so
* that near the balance it is a high-gain node between P1 and N1, and the mirror's cascode node beside it (P1's
* inner node) left one point at tt (itest 0.3 nA) to ngspice's transient fallback with "singular matrix".
* gmin 1e-15 S for this sweep alone gives that point by gmin stepping: about 60 junctions at A carry 1e-15 S x
* 1 V each, 60 fA against the test current's 300 pA and more; the flag of every point is that of the
* fallback's run. Sweeps 1, 3 and 4 keep [spice]'s 1e-18 S.
let hi = balance_code + 3
if hi > 31
  let hi = 31
end
set his = $&hi
set bals = $&balance_code
option gmin=1e-15
dc vcode 0 $his 1
option gmin=1e-18
* the plot of this sweep (dc2) is the current one: the balance comes over as a variable
let balance_code = $bals
let flagv = v(flag)
let trip_code = 32
let vdd_half = dc1.v(vdd)[0]/2
let c = length(flagv) - 1
while c >= 0
  if flagv[c] > vdd_half
    let trip_code = c
  end
  let c = c - 1
end
let error_codes = abs(trip_code - balance_code)
let ok_low = dc1.okv[0]
let pw_code31 = dc1.pwv[31]
let vb_code0 = dc1.vbv[0]
let vb_code31 = dc1.vbv[31]
print trip_code balance_code error_codes
print ok_low pw_code31 vb_code0 vb_code31
if (itest_cs = 0) and (mismatch_cs = 0)
  setplot dc1
* 3: the singles alone, B at VDD (the mirror off), A at the lowest and at the highest V(B) of sweep 1;
* log(I(N1)) is then interpolated, linearly in V(A), to each code's own V(B) (DIBL is exponential)
  let vlo = vecmin(vbv)
  let vhi = vecmax(vbv) + 0.001
  set vlos = $&vlo
  set vhis = $&vhi
  let vlo = $vlos
  let vhi = $vhis
  alter rsetb = 1
  alter rseta = 1
  alter vseta dc = $vlos
  dc vcode 0 31 1
  let ilo = -i(vseta)
  alter vseta dc = $vhis
  dc vcode 0 31 1
  let ihi = -i(vseta)
  setplot dc1
  let isng = exp(ln(dc3.ilo) + (vbv - vlo)/(vhi - vlo)*(ln(dc4.ihi) - ln(dc3.ilo)))
* inet = I(P1) - I(N1) flows into ehold; isng = I(N1) flows out of vseta
  let ip1 = inet + isng
  let ratio = isng/ip1
  let closest_ratio = ratio[0]
  let closest_code = 0
  let c = 31
  while c >= 0
    if ratio[c] < closest_ratio
      let closest_ratio = ratio[c]
      let closest_code = c
    end
    let c = c - 1
  end
  let in1_code0 = isng[0]
  let in1_code31 = isng[31]
  let ip1_code0 = ip1[0]
  let ip1_code31 = ip1[31]
  print closest_ratio closest_code
  print in1_code0 in1_code31 ip1_code0 ip1_code31
end
.endc
