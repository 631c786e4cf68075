mirror_ratio: ratio error of the 2:1 mirror alone, from 10 pA to 100 nA a unit
* Rows mirror_ratio_error (nominal, every corner) and mirror_ratio_sigma (30 mismatch samples, tt) of
* signoff/mirror.toml. The mirror is the cell as signoff gives it (extracted from layout/mirror.tcl).
* I_B is sunk from B (the diode side, as the stacks do); A is held at V(B) by a follower with an
.param vdd=1.8

vdd vdd 0 {vdd}
xm vdd a b mirror
* I_B = 10^v(lg) A sunk from B
vlg lg 0 -11
bib b 0 i=pow(10, v(lg))
* A held at V(B): I_A = -i(vam)
ehold ah 0 b 0 1
vam ah a 0

* How the figures are made:
* ammeter, as at the balance where the comparator decides. I_B is swept over decades by .dc of its
* exponent. err = I_A / (2 I_B) - 1, in %; printed signed (ratio_pct_*) and as abs (err_pct_*).
.control
save i(vam) v(b) v(lg)
dc vlg -11 -7 1
let ia = -i(vam)
let ib = exp(ln(10)*v(lg))
let ratio_pct = 100*(ia/(2*ib) - 1)
let ratio_pct_10p = ratio_pct[0]
let ratio_pct_100p = ratio_pct[1]
let ratio_pct_1n = ratio_pct[2]
let ratio_pct_10n = ratio_pct[3]
let ratio_pct_100n = ratio_pct[4]
let err_pct_10p = abs(ratio_pct[0])
let err_pct_100n = abs(ratio_pct[4])
let err_pct_max = max(err_pct_10p, err_pct_100n)
let vb_10p = v(b)[0]
let vb_100n = v(b)[4]
print ratio_pct_10p ratio_pct_100p ratio_pct_1n ratio_pct_10n ratio_pct_100n
print err_pct_10p err_pct_100n err_pct_max vb_10p vb_100n
.endc
